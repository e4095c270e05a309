import contextlib
import io
import math
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "benches" / "settle.py"
sys.path.insert(0, str(ROOT / "benches"))

import settle  # noqa: E402

NS = 1e-9
BAND = 1e-3
# second order: zeta 0.5 at 30 MHz settles to 0.1 % in about 67 ns
ZETA = 0.5
W0 = 2 * math.pi * 30e6
WD = W0 * math.sqrt(1 - ZETA ** 2)
DECAY = math.exp(-math.pi * ZETA / math.sqrt(1 - ZETA ** 2))  # |d| falls by this each half period
TAU = 10 * NS


def ngspice_times(end, breakpoints=(), maxstep=1 * NS, seed=1):
    # adaptive steps as an ngspice transient takes them: a point on each breakpoint,
    # a few short steps after it, then anything between a fifth of maxstep and maxstep
    rng = np.random.default_rng(seed)
    times, now = [0.0], 0.0
    pending = sorted(breakpoints)
    while now < end:
        if pending and now >= pending[0]:
            pending.pop(0)
            for fraction in (1e-3, 1e-2, 0.1):
                now += fraction * maxstep
                times.append(now)
            continue
        now = now + maxstep * rng.uniform(0.2, 1.0)
        if pending and now > pending[0]:
            now = pending[0]
        times.append(min(now, end))
    return np.array(times)


def halved(times):
    return np.sort(np.concatenate([times, 0.5 * (times[1:] + times[:-1])]))


def second_order(x):
    # unit step response of w0^2 / (s^2 + 2 zeta w0 s + w0^2); zero before the edge
    x = np.maximum(x, 0.0)
    return 1.0 - np.exp(-ZETA * W0 * x) * (np.cos(WD * x) + ZETA / math.sqrt(1 - ZETA ** 2) * np.sin(WD * x))


def first_order(x):
    return 1.0 - np.exp(-np.maximum(x, 0.0) / TAU)


def expected_settle(response, band=BAND, span=300 * NS):
    # the last time |response - 1| exceeds the band, on a 1 ps grid
    dense = np.arange(0.0, span, 1e-12)
    return dense[np.flatnonzero(np.abs(response(dense) - 1.0) > band)[-1]]


def write_trace(path, time, *columns):
    path.write_text("".join(" ".join(f"{item: .8e}" for item in row) + " \n" for row in zip(time, *columns)))
    return path


def run(*arguments):
    # the command line in this process; SystemExit is argparse refusing the arguments
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        try:
            code = settle.main([str(item) for item in arguments])
        except SystemExit as exit:
            code = exit.code
    return SimpleNamespace(returncode=code, stdout=stdout.getvalue(), stderr=stderr.getvalue())


def figures(done):
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    values = {}
    for line in done.stdout.splitlines():
        if "=" in line:
            name, number = line.split(" = ")
            assert name not in values
            values[name] = float(number)
    return values


def measure(path, edge, before, window, *extra):
    return run(path, "--edge", edge, "--before", *before, "--window", *window, *extra)


def assert_fails(done, message):
    assert done.returncode == 1
    assert done.stdout == ""
    lines = done.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("settle: ERROR "), done.stderr
    assert message in lines[0]


def up_down_trace(response=second_order, seed=1, maxstep=1 * NS):
    # -0.25 V, up by 0.5 V at 100 ns, down by 0.5 V at 500 ns, to 800 ns
    time = ngspice_times(800 * NS, (100 * NS, 500 * NS), maxstep, seed)
    value = -0.25 + 0.5 * response(time - 100 * NS) - 0.5 * response(time - 500 * NS)
    return time, value


UP = dict(edge=100 * NS, before=(20 * NS, 100 * NS), window=(300 * NS, 500 * NS))
DOWN = dict(edge=500 * NS, before=(400 * NS, 500 * NS), window=(700 * NS, 800 * NS))


def cli_args(step):
    return step["edge"], step["before"], step["window"]


# known answers: second order

@pytest.mark.parametrize("size, seed", [(0.5, 1), (-0.5, 2)])
def test_second_order_step(tmp_path, size, seed):
    time = ngspice_times(400 * NS, (100 * NS,), seed=seed)
    value = 0.9 - size / 2 + size * second_order(time - 100 * NS)
    path = write_trace(tmp_path / "step.txt", time, value)
    shown = figures(measure(path, 100 * NS, (20 * NS, 100 * NS), (250 * NS, 400 * NS), "--prefix", "up_"))
    assert shown["up_t_settle_ns"] == pytest.approx(expected_settle(second_order) / NS, rel=0.01)
    assert shown["up_step_v"] == pytest.approx(size, rel=1e-6)
    assert shown["up_v_final_v"] == pytest.approx(0.9 + size / 2, abs=1e-7)
    # extrema of d at k pi / wd, d = -S (-1)^k DECAY^k: the third is outside the band, the fourth inside
    assert shown["up_last_out_t_ns"] == pytest.approx(3 * math.pi / WD / NS, rel=0.01)
    assert shown["up_last_out_mv"] == pytest.approx(1e3 * size * DECAY ** 3, rel=0.02)
    assert shown["up_first_in_t_ns"] == pytest.approx(4 * math.pi / WD / NS, rel=0.01)
    assert shown["up_first_in_mv"] == pytest.approx(-1e3 * size * DECAY ** 4, rel=0.02)
    assert abs(size * DECAY ** 3) > BAND * abs(size) > abs(size * DECAY ** 4)


def test_second_order_function_matches_command():
    time, value = up_down_trace()
    result = settle.settle(time, value, **UP)
    assert result.t_settle == pytest.approx(expected_settle(second_order), rel=0.01)
    assert result.tol == pytest.approx(0.5e-3, rel=1e-6)
    assert result.v_initial == pytest.approx(-0.25, abs=1e-9)
    assert result.last_out.time == pytest.approx(3 * math.pi / WD, rel=0.01)
    assert result.first_in.d == pytest.approx(-0.5 * DECAY ** 4, rel=0.02)
    # an extremum reads as (time, d) too
    assert tuple(result.last_out) == (result.last_out.time, result.last_out.d)


@pytest.mark.parametrize("seed", [3, 4])
def test_both_steps_in_one_trace(tmp_path, seed):
    path = write_trace(tmp_path / "steps.txt", *up_down_trace(seed=seed))
    up = figures(measure(path, *cli_args(UP), "--prefix", "up_"))
    down = figures(measure(path, *cli_args(DOWN), "--prefix", "down_"))
    expected = expected_settle(second_order) / NS
    assert up["up_t_settle_ns"] == pytest.approx(expected, rel=0.01)
    assert down["down_t_settle_ns"] == pytest.approx(expected, rel=0.01)
    assert up["up_step_v"] == pytest.approx(0.5, rel=1e-6)
    assert down["down_step_v"] == pytest.approx(-0.5, rel=1e-6)
    assert down["down_v_final_v"] == pytest.approx(-0.25, abs=1e-7)
    for name, sign in (("up", 1.0), ("down", -1.0)):
        shown = up if name == "up" else down
        assert shown[f"{name}_last_out_t_ns"] == pytest.approx(3 * math.pi / WD / NS, rel=0.01)
        assert shown[f"{name}_last_out_mv"] == pytest.approx(sign * 500 * DECAY ** 3, rel=0.02)
        assert shown[f"{name}_first_in_t_ns"] == pytest.approx(4 * math.pi / WD / NS, rel=0.01)
        assert shown[f"{name}_first_in_mv"] == pytest.approx(-sign * 500 * DECAY ** 4, rel=0.02)


def test_ngspice_rlc_file():
    # made by tests/cases/settle_ngspice_rlc.cir: the same second order, edges at 10 and 210 ns
    # (10 ps ramps, so the response starts 5 ps late); ngspice's own error there is about 1 %
    path = CASES / "settle_ngspice_rlc.txt"
    up = figures(measure(path, 10 * NS, (0, 10 * NS), (150 * NS, 210 * NS), "--prefix", "up_"))
    down = figures(measure(path, 210 * NS, (150 * NS, 210 * NS), (350 * NS, 400 * NS), "--prefix", "down_"))
    expected = expected_settle(second_order) / NS + 0.005
    for name, sign, shown in (("up", 1.0, up), ("down", -1.0, down)):
        assert shown[f"{name}_t_settle_ns"] == pytest.approx(expected, rel=0.01)
        assert shown[f"{name}_step_v"] == pytest.approx(sign * 0.5, rel=1e-6)
        assert shown[f"{name}_last_out_t_ns"] == pytest.approx(3 * math.pi / WD / NS, rel=0.01)
        assert shown[f"{name}_last_out_mv"] == pytest.approx(sign * 500 * DECAY ** 3, rel=0.02)
        assert shown[f"{name}_first_in_t_ns"] == pytest.approx(4 * math.pi / WD / NS, rel=0.01)
        assert shown[f"{name}_first_in_mv"] == pytest.approx(-sign * 500 * DECAY ** 4, rel=0.02)


# known answers: first order

@pytest.mark.parametrize("size", [0.5, -0.5])
def test_first_order_step(size):
    time = ngspice_times(400 * NS, (100 * NS,), maxstep=2 * NS, seed=5)
    value = 0.9 + size * first_order(time - 100 * NS)
    window = (250 * NS, 400 * NS)  # 15 tau on: the tail there is 3e-7 of the step
    coarse = settle.settle(time, value, 100 * NS, (0, 100 * NS), window)
    fine_time = halved(time)
    fine = settle.settle(fine_time, 0.9 + size * first_order(fine_time - 100 * NS), 100 * NS, (0, 100 * NS), window)
    assert coarse.t_settle == pytest.approx(math.log(1000) * TAU, rel=0.005)
    assert fine.t_settle == pytest.approx(coarse.t_settle, rel=0.002)
    assert coarse.last_out is None and coarse.first_in is None
    assert coarse.step == pytest.approx(size, rel=1e-6)


def test_band_sets_the_level(tmp_path):
    time = ngspice_times(400 * NS, (100 * NS,), seed=6)
    path = write_trace(tmp_path / "rc.txt", time, 0.5 * first_order(time - 100 * NS))
    tenth = figures(measure(path, 100 * NS, (0, 100 * NS), (250 * NS, 400 * NS)))
    one = figures(measure(path, 100 * NS, (0, 100 * NS), (250 * NS, 400 * NS), "--band", "1e-2"))
    assert tenth["t_settle_ns"] == pytest.approx(math.log(1000) * TAU / NS, rel=0.005)
    assert one["t_settle_ns"] == pytest.approx(math.log(100) * TAU / NS, rel=0.005)


def test_monotonic_approach_prints_no_extremum(tmp_path):
    time = ngspice_times(400 * NS, (100 * NS,), seed=7)
    path = write_trace(tmp_path / "rc.txt", time, 0.9 - 0.5 * first_order(time - 100 * NS))
    done = measure(path, 100 * NS, (0, 100 * NS), (250 * NS, 400 * NS), "--prefix", "down_")
    assert set(figures(done)) == {"down_t_settle_ns", "down_step_v", "down_v_final_v"}
    plain = [line for line in done.stdout.splitlines() if "=" not in line]
    assert plain == ["down: no extremum outside the band", "down: no extremum inside the band after settling"]


def bump(time, peak):
    # a half sine of 10 ns from 150 ns after the edge at 100 ns
    return np.where((time > 250 * NS) & (time < 260 * NS), peak * np.sin(math.pi * (time - 250 * NS) / (10 * NS)), 0.0)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_last_excursion_sets_the_time(sign):
    # a first-order step that leaves the band again 150 to 160 ns after the edge, on either side
    time = ngspice_times(400 * NS, (100 * NS,), seed=8)
    value = 0.5 * first_order(time - 100 * NS) + bump(time, sign * 2e-3)
    result = settle.settle(time, value, 100 * NS, (0, 100 * NS), (300 * NS, 400 * NS))
    # a 2 mV half sine meets 0.5 mV on the way down 10 ns (1 - asin(1/4) / pi) after its start
    expected = 150 * NS + 10 * NS * (1 - math.asin(0.25) / math.pi)
    assert result.t_settle == pytest.approx(expected, rel=0.005)
    assert result.last_out.time == pytest.approx(155 * NS, rel=0.01)
    assert result.last_out.d == pytest.approx(sign * 2e-3, rel=0.02)


def test_excursion_inside_the_band_does_not_count():
    time = ngspice_times(400 * NS, (100 * NS,), seed=9)
    value = 0.5 * first_order(time - 100 * NS) + bump(time, 0.4e-3)
    result = settle.settle(time, value, 100 * NS, (0, 100 * NS), (300 * NS, 400 * NS))
    assert result.t_settle == pytest.approx(math.log(1000) * TAU, rel=0.005)
    assert result.last_out is None
    assert result.first_in.time == pytest.approx(155 * NS, rel=0.01)
    assert result.first_in.d == pytest.approx(0.4e-3, rel=0.02)


def test_means_weigh_by_time():
    # the window's first 10 ns hold 0.4 mV more and 100 of its 110 rows: the time mean moves 0.04 mV, not 0.36
    time = np.concatenate([np.arange(0, 300) * NS, 300 * NS + np.arange(100) * 0.1 * NS, np.arange(310, 401) * NS])
    value = 0.5 * first_order(time - 100 * NS) + np.where((time >= 300 * NS) & (time < 310 * NS), 0.4e-3, 0.0)
    result = settle.settle(time, value, 100 * NS, (0, 100 * NS), (300 * NS, 400 * NS))
    assert result.v_final - 0.5 == pytest.approx(0.04e-3, abs=0.005e-3)


# band of the final value, times in us

def gain_change_trace(first, second, seed=12):
    # first order from one level to the other at 100 ns and back at 500 ns, to 800 ns
    time = ngspice_times(800 * NS, (100 * NS, 500 * NS), maxstep=2 * NS, seed=seed)
    value = first + (second - first) * (first_order(time - 100 * NS) - first_order(time - 500 * NS))
    return time, value


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_band_of_final_value(tmp_path, sign):
    # 0.4 to 0.1 V: tol 0.1 mV, not 0.3 mV of the step, so tau ln(3000) and not tau ln(1000);
    # back to 0.4 V, tol 0.4 mV: tau ln(750); the inverting output's negative levels read alike
    path = write_trace(tmp_path / "gain.txt", *gain_change_trace(sign * 0.4, sign * 0.1))
    down = figures(measure(path, *cli_args(UP), "--band-of", "final", "--prefix", "to1_"))
    back = figures(measure(path, *cli_args(DOWN), "--band-of", "final", "--prefix", "to4_"))
    assert down["to1_t_settle_ns"] == pytest.approx(math.log(3000) * TAU / NS, rel=0.005)
    assert back["to4_t_settle_ns"] == pytest.approx(math.log(750) * TAU / NS, rel=0.005)
    assert down["to1_step_v"] == pytest.approx(sign * -0.3, rel=1e-6)
    assert down["to1_v_final_v"] == pytest.approx(sign * 0.1, rel=1e-5)
    step = figures(measure(path, *cli_args(UP), "--prefix", "to1_"))
    assert step["to1_t_settle_ns"] == pytest.approx(math.log(1000) * TAU / NS, rel=0.005)


def test_band_of_final_in_the_function():
    time, value = gain_change_trace(0.4, 0.1)
    result = settle.settle(time, value, **UP, band_of="final")
    assert result.tol == pytest.approx(0.1e-3, rel=1e-5)
    assert result.t_settle == pytest.approx(math.log(3000) * TAU, rel=0.005)
    assert settle.settle(time, value, **UP).tol == pytest.approx(0.3e-3, rel=1e-5)


def test_times_in_us(tmp_path):
    path = write_trace(tmp_path / "steps.txt", *up_down_trace())
    nano = figures(measure(path, *cli_args(UP), "--prefix", "up_"))
    micro = figures(measure(path, *cli_args(UP), "--prefix", "up_", "--unit", "us"))
    assert list(micro) == ["up_t_settle_us", "up_step_v", "up_v_final_v", "up_last_out_t_us", "up_last_out_mv",
                           "up_first_in_t_us", "up_first_in_mv"]
    assert micro["up_t_settle_us"] == pytest.approx(expected_settle(second_order) / 1e-6, rel=0.01)
    for name in ("t_settle", "last_out_t", "first_in_t"):
        assert micro[f"up_{name}_us"] == pytest.approx(1e-3 * nano[f"up_{name}_ns"], rel=1e-5)
    assert micro["up_last_out_mv"] == nano["up_last_out_mv"]


def test_final_value_at_zero_fails(tmp_path):
    time, value = gain_change_trace(0.4, 0.0)
    path = write_trace(tmp_path / "zero.txt", time, value)
    assert_fails(measure(path, *cli_args(UP), "--band-of", "final"), "no band of it")
    assert figures(measure(path, *cli_args(UP)))["t_settle_ns"] == pytest.approx(math.log(1000) * TAU / NS,
                                                                                   rel=0.005)


def test_bad_band_of_in_the_function():
    time, value = gain_change_trace(0.4, 0.1)
    with pytest.raises(settle.MeasurementError, match="band_of must be one of"):
        settle.settle(time, value, **UP, band_of="value")


# wrong edges

def test_edge_of_the_other_step_fails(tmp_path):
    path = write_trace(tmp_path / "steps.txt", *up_down_trace())
    assert_fails(measure(path, DOWN["edge"], UP["before"], UP["window"]), "before the edge")
    assert_fails(measure(path, UP["edge"], DOWN["before"], DOWN["window"]), "after the edge")


def test_swapped_intervals_fail(tmp_path):
    path = write_trace(tmp_path / "steps.txt", *up_down_trace())
    assert_fails(measure(path, UP["edge"], UP["window"], UP["before"]), "after the edge")


def test_late_edge_fails(tmp_path):
    path = write_trace(tmp_path / "steps.txt", *up_down_trace())
    assert_fails(measure(path, 105 * NS, UP["before"], UP["window"]), "edge is too late")


def test_early_edge_reads_longer(tmp_path):
    path = write_trace(tmp_path / "steps.txt", *up_down_trace())
    right = figures(measure(path, *cli_args(UP)))
    early = figures(measure(path, 95 * NS, (20 * NS, 95 * NS), UP["window"]))
    assert early["t_settle_ns"] == pytest.approx(right["t_settle_ns"] + 5, rel=0.01)
    assert early["last_out_t_ns"] == pytest.approx(right["last_out_t_ns"] + 5, rel=0.01)


# common mode

def test_cm_excursion_of_the_case_file():
    time, _, cm = settle.read_trace(CASES / "settle_icarus_cm.txt", columns=3)
    assert settle.cm_excursion(time, cm, 10 * NS, (0, 10 * NS), (25 * NS, 40 * NS)) == pytest.approx(12.3e-3, rel=1e-6)
    # the 50 mV at 43 ns lies after the window
    assert settle.cm_excursion(time, cm, 10 * NS, (0, 10 * NS), (25 * NS, 45 * NS)) == pytest.approx(50e-3, rel=1e-6)


@pytest.mark.parametrize("low, high, largest", [(-3e-3, 2e-3, 3e-3), (-2e-3, 3e-3, 3e-3)])
def test_cm_excursion_takes_the_larger_side(low, high, largest):
    time = np.arange(40) * NS
    cm = np.full(40, 0.9)
    cm[12], cm[15] = 0.9 + low, 0.9 + high
    assert settle.cm_excursion(time, cm, 10 * NS, (0, 10 * NS), (25 * NS, 39 * NS)) == pytest.approx(largest, rel=1e-6)


# the command's figures

def test_command_prints_the_case_figures():
    # tests/cases/settle_icarus_cm.txt, 1 ns rows: 0 V to 10 ns, then d = -100, +40, +60, +40, -3, -5, -3,
    # +0.2, +0.3, +0.2 mV at 11 to 20 ns, 0.5 V after; cm 0.9 V, -12.3 mV at 11 ns, +50 mV at 43 ns
    done = measure(CASES / "settle_icarus_cm.txt", 10 * NS, (0, 10 * NS), (25 * NS, 40 * NS),
                   "--columns", "3", "--prefix", "up_")
    shown = figures(done)
    assert list(shown) == ["up_t_settle_ns", "up_step_v", "up_v_final_v", "up_last_out_t_ns", "up_last_out_mv",
                           "up_first_in_t_ns", "up_first_in_mv", "up_cm_excursion_mv"]
    assert len(done.stdout.splitlines()) == 8
    # -3 mV at 17 ns to +0.2 mV at 18 ns meets -0.5 mV 2.5/3.2 of the way
    assert shown["up_t_settle_ns"] == pytest.approx(7 + 2.5 / 3.2, rel=1e-5)
    assert shown["up_step_v"] == pytest.approx(0.5, rel=1e-6)
    assert shown["up_v_final_v"] == pytest.approx(0.5, rel=1e-6)
    assert shown["up_last_out_t_ns"] == pytest.approx(6, rel=1e-6)
    assert shown["up_last_out_mv"] == pytest.approx(-5, rel=1e-5)
    assert shown["up_first_in_t_ns"] == pytest.approx(9, rel=1e-6)
    assert shown["up_first_in_mv"] == pytest.approx(0.3, rel=1e-5)
    assert shown["up_cm_excursion_mv"] == pytest.approx(12.3, rel=1e-5)


def test_command_without_prefix_or_cm(tmp_path):
    path = tmp_path / "two.txt"
    rows = (CASES / "settle_icarus_cm.txt").read_text().splitlines()
    path.write_text("".join(" ".join(row.split()[:2]) + "\n" for row in rows))
    shown = figures(measure(path, 10 * NS, (0, 10 * NS), (25 * NS, 40 * NS)))
    assert list(shown) == ["t_settle_ns", "step_v", "v_final_v", "last_out_t_ns", "last_out_mv",
                           "first_in_t_ns", "first_in_mv"]


def test_script_runs_alone():
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "settle_icarus_cm.txt"), "--columns", "3",
                           "--edge", "10e-9", "--before", "0", "10e-9", "--window", "25e-9", "40e-9"],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[0].startswith("t_settle_ns = 7.78")
    missing = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "settle_absent.txt"), "--edge", "10e-9",
                              "--before", "0", "10e-9", "--window", "25e-9", "40e-9"],
                             capture_output=True, text=True, cwd=ROOT)
    assert missing.returncode == 1
    assert missing.stdout == ""
    assert missing.stderr.startswith("settle: ERROR ") and "no such file" in missing.stderr


# bad input

def test_sustained_ringing_fails(tmp_path):
    time = ngspice_times(400 * NS, (100 * NS,), seed=10)
    value = 0.5 * first_order(time - 100 * NS) * (1 + 0.01 * np.sin(2 * math.pi * 20e6 * time))
    path = write_trace(tmp_path / "ring.txt", time, value)
    assert_fails(measure(path, 100 * NS, (0, 100 * NS), (250 * NS, 400 * NS)), "not settled in the window")


def test_unsettled_before_interval_fails(tmp_path):
    time, value = up_down_trace()
    path = write_trace(tmp_path / "steps.txt", time, value)
    # the up step still rings from 120 to 200 ns
    assert_fails(measure(path, DOWN["edge"], (120 * NS, 200 * NS), DOWN["window"]), "not settled in the before interval")


def test_window_past_the_end_fails(tmp_path):
    path = write_trace(tmp_path / "steps.txt", *up_down_trace())
    assert_fails(measure(path, DOWN["edge"], DOWN["before"], (700 * NS, 900 * NS)), "trace too short for the window")
    time, value = up_down_trace()
    late = write_trace(tmp_path / "late.txt", time + 30 * NS, value)
    assert_fails(measure(late, 130 * NS, (20 * NS, 130 * NS), (330 * NS, 530 * NS)), "trace too short for the before")


def test_interval_with_too_few_samples_fails(tmp_path):
    time = np.arange(0, 400) * NS
    path = write_trace(tmp_path / "fixed.txt", time, 0.5 * first_order(time - 100 * NS))
    assert_fails(measure(path, 100 * NS, (98.5 * NS, 100 * NS), (250 * NS, 399 * NS)), "at least 3")


def test_no_step_fails(tmp_path):
    time = ngspice_times(400 * NS, (100 * NS,), seed=11)
    path = write_trace(tmp_path / "flat.txt", time, np.full_like(time, 0.9) + 1e-7 * first_order(time - 100 * NS))
    assert_fails(measure(path, 100 * NS, (0, 100 * NS), (250 * NS, 400 * NS)), "no step")


def test_trace_never_leaving_the_band_fails(tmp_path):
    # 10 ns rows: the step falls between the rows at 100 and 110 ns, the edge is given at 105 ns
    time = np.arange(40) * 10 * NS
    path = write_trace(tmp_path / "jump.txt", time, np.where(time > 100 * NS, 0.5, 0.0))
    assert_fails(measure(path, 105 * NS, (0, 100 * NS), (200 * NS, 390 * NS)), "never leaves the band")


def test_missing_file_fails(tmp_path):
    assert_fails(measure(tmp_path / "absent.txt", *cli_args(UP)), "no such file")


def test_binary_file_fails(tmp_path):
    path = tmp_path / "binary.txt"
    path.write_bytes(bytes(range(256)) * 4)
    assert_fails(measure(path, *cli_args(UP)), "not a text file")


def test_short_file_fails(tmp_path):
    path = write_trace(tmp_path / "short.txt", np.arange(9) * NS, np.arange(9) * 0.1)
    assert_fails(measure(path, 2 * NS, (0, 2 * NS), (4 * NS, 8 * NS)), "at least 10 needed")


@pytest.mark.parametrize("line, message", [
    ("Time v(outp)-v(outn)\n", "not a number"),
    (" 4.00000000e-07 \n", "expected 2 columns"),
    (" 4.00000000e-07  1.0e-01  2.0e-01 \n", "expected 2 columns"),
    (" 4.00000000e-07  nan \n", "not finite"),
    (" 4.00000000e-07  -inf \n", "not finite"),
    (" 4.00000000e-07  0.2x5e-01 \n", "not a number"),
])
def test_garbled_line_fails(tmp_path, line, message):
    time, value = up_down_trace()
    rows = [f"{t: .8e} {v: .8e} \n" for t, v in zip(time, value)]
    at = len(rows) // 2
    rows[at] = line
    path = tmp_path / "garbled.txt"
    path.write_text("".join(rows))
    done = measure(path, *cli_args(UP))
    assert_fails(done, message)
    assert f"garbled.txt:{at + 1}:" in done.stderr


def test_three_columns_read_as_two_fail():
    assert_fails(measure(CASES / "settle_icarus_cm.txt", 10 * NS, (0, 10 * NS), (25 * NS, 40 * NS)),
                 "settle_icarus_cm.txt:1: expected 2 columns")


def test_two_columns_read_as_three_fail():
    assert_fails(measure(CASES / "settle_ngspice_rlc.txt", 10 * NS, (0, 10 * NS), (150 * NS, 210 * NS),
                         "--columns", "3"), "settle_ngspice_rlc.txt:1: expected 3 columns")


@pytest.mark.parametrize("where", ["repeated", "backwards"])
def test_time_not_increasing_fails(tmp_path, where):
    time, value = up_down_trace()
    time[300] = time[299] if where == "repeated" else time[299] - 0.1 * NS
    path = write_trace(tmp_path / "back.txt", time, value)
    done = measure(path, *cli_args(UP))
    assert_fails(done, "time does not increase")
    assert "back.txt:301:" in done.stderr


@pytest.mark.parametrize("arguments", [
    ["--edge", "1e-7", "--before", "2e-8", "1e-7"],
    ["--edge", "1e-7", "--before", "2e-8", "--window", "3e-7", "5e-7"],
    ["--edge", "1e-7", "--before", "2e-8", "1e-7", "--window", "3e-7", "5e-7", "--columns", "4"],
    ["--edge", "1e-7", "--before", "2e-8", "1e-7", "--window", "3e-7", "5e-7", "--prefix", "up="],
    ["--edge", "1e-7", "--before", "2e-8", "1e-7", "--window", "3e-7", "5e-7", "--band", "tenth"],
    ["--edge", "1e-7", "--before", "2e-8", "1e-7", "--window", "3e-7", "5e-7", "--band-of", "end"],
    ["--edge", "1e-7", "--before", "2e-8", "1e-7", "--window", "3e-7", "5e-7", "--unit", "ms"],
])
def test_bad_arguments_exit_2(tmp_path, arguments):
    path = write_trace(tmp_path / "steps.txt", *up_down_trace())
    done = run(path, *arguments)
    assert done.returncode == 2
    assert "=" not in done.stdout


@pytest.mark.parametrize("band", ["0", "1", "nan", "-0.001"])
def test_bad_band_fails(tmp_path, band):
    path = write_trace(tmp_path / "steps.txt", *up_down_trace())
    assert_fails(measure(path, *cli_args(UP), "--band", band), "band must lie between 0 and 1")


def test_more_columns_need_their_names(tmp_path):
    path = tmp_path / "four.txt"
    write_trace(path, np.linspace(0, 1e-6, 20), np.zeros(20), np.ones(20), np.ones(20))
    with pytest.raises(settle.MeasurementError, match="4 columns need their names"):
        settle.read_trace(path, columns=4)
    t, a, b, c = settle.read_trace(path, columns=4, names="time, a, b, c")
    assert b[0] == 1.0 and a[0] == 0.0 and t[-1] == pytest.approx(1e-6)


def test_one_column_is_no_trace(tmp_path):
    path = tmp_path / "one.txt"
    path.write_text("1.0\n" * 20)
    with pytest.raises(settle.MeasurementError, match="at least 2"):
        settle.read_trace(path, columns=1)
