import contextlib
import io
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "benches" / "thd_post.py"
sys.path.insert(0, str(ROOT / "benches"))

import thd_post  # noqa: E402

FREQ = 10e3
PERIOD = 1.0 / FREQ


def ngspice_times(periods, seed=1, fraction=1000):
    # adaptive steps as a transient with maxstep T/1000 takes them: a few short
    # ones at the start, then anything between a fifth of maxstep and maxstep
    maxstep = PERIOD / fraction
    rng = np.random.default_rng(seed)
    steps = np.concatenate([maxstep * np.array([1e-3, 1e-2, 0.1]),
                            maxstep * rng.uniform(0.2, 1.0, int(1.7 * fraction * periods))])
    time = np.concatenate([[0.0], np.cumsum(steps)])
    end = periods * PERIOD
    return np.append(time[time < end], end)


def signal(time, amplitude=0.8, harmonics=(), offset=0.0, phase=0.3):
    value = offset + amplitude * np.sin(2 * np.pi * FREQ * time + phase)
    for order, level_dbc, harmonic_phase in harmonics:
        value = value + amplitude * 10 ** (level_dbc / 20) * np.sin(order * (2 * np.pi * FREQ * time + phase) + harmonic_phase)
    return value


def write_wrdata(path, time, value):
    path.write_text("".join(f"{t: .8e} {v: .8e} \n" for t, v in zip(time, value)))
    return path


def run(*arguments, env=None):
    # the command line in this process; SystemExit is argparse refusing the arguments
    stdout, stderr = io.StringIO(), io.StringIO()
    saved = dict(os.environ)
    if env is not None:
        os.environ.clear()
        os.environ.update(env)
    try:
        with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
            try:
                code = thd_post.main(list(arguments))
            except SystemExit as exit:
                code = exit.code
    finally:
        os.environ.clear()
        os.environ.update(saved)
    return SimpleNamespace(returncode=code, stdout=stdout.getvalue(), stderr=stderr.getvalue())


def run_script(*arguments, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True,
                          cwd=ROOT, env=env)


def measure(tmp_path, value_of, periods=8, use=4, seed=1):
    time = ngspice_times(periods, seed)
    path = write_wrdata(tmp_path / "thd_out.txt", time, value_of(time))
    done = run("--freq", "10e3", "--periods", str(use), "--file", str(path))
    assert done.returncode == 0, done.stderr
    name, number = done.stdout.split(" = ")
    assert name == "thd_dbc"
    return float(number)


def assert_fails(done, message):
    assert done.returncode != 0
    assert message in done.stderr
    assert "thd_dbc" not in done.stdout


# known answers

def test_floor_of_pure_sine_below_minus_100(tmp_path):
    floor = measure(tmp_path, lambda time: signal(time))
    assert floor < -100


@pytest.mark.parametrize("seed", [2, 3])
def test_floor_with_other_steps_and_offset(tmp_path, seed):
    floor = measure(tmp_path, lambda time: signal(time, offset=0.9, phase=1.1), seed=seed)
    assert floor < -100


@pytest.mark.parametrize("level", [-40.0, -66.0])
def test_third_harmonic(tmp_path, level):
    assert measure(tmp_path, lambda time: signal(time, harmonics=[(3, level, 0.0)])) == pytest.approx(level, abs=0.2)


def test_second_harmonic_in_both_phases(tmp_path):
    plus = measure(tmp_path, lambda time: signal(time, harmonics=[(2, -50.0, 0.0)]))
    minus = measure(tmp_path, lambda time: signal(time, harmonics=[(2, -50.0, math.pi)]))
    quadrature = measure(tmp_path, lambda time: signal(time, harmonics=[(2, -50.0, math.pi / 2)]))
    assert plus == pytest.approx(-50.0, abs=0.2)
    assert minus == pytest.approx(plus, abs=0.05)
    assert quadrature == pytest.approx(plus, abs=0.05)


def test_doubled_harmonic_reads_6_db_higher(tmp_path):
    single = measure(tmp_path, lambda time: signal(time, harmonics=[(3, -60.0, 0.0)]))
    double = measure(tmp_path, lambda time: signal(time, harmonics=[(3, -60.0 + 20 * math.log10(2), 0.0)]))
    assert double - single == pytest.approx(6.02, abs=0.2)


def test_harmonic_powers_add(tmp_path):
    both = measure(tmp_path, lambda time: signal(time, harmonics=[(2, -50.0, 0.4), (3, -50.0, 1.0)]))
    assert both == pytest.approx(-50.0 + 10 * math.log10(2), abs=0.2)


def test_tenth_counted_eleventh_not(tmp_path):
    tenth = measure(tmp_path, lambda time: signal(time, harmonics=[(10, -50.0, 0.0)]))
    eleventh = measure(tmp_path, lambda time: signal(time, harmonics=[(11, -50.0, 0.0)]))
    assert tenth == pytest.approx(-50.0, abs=0.2)
    assert eleventh < -100


def test_only_the_last_periods_count(tmp_path):
    def settling(time):
        # distortion that dies out before the last four periods
        early = np.where(time < 3 * PERIOD, 0.08 * np.sin(3 * 2 * np.pi * FREQ * time), 0.0)
        return signal(time, harmonics=[(3, -60.0, 0.0)]) + early
    assert measure(tmp_path, settling) == pytest.approx(-60.0, abs=0.2)


def test_ngspice_wrdata_file():
    # made by tests/cases/thd_ngspice_wrdata.cir: 2 periods, 3rd harmonic at -40 dBc
    done = run_script("--freq", "10e3", "--periods", "2", "--file", str(CASES / "thd_ngspice_wrdata.txt"))
    assert done.returncode == 0, done.stderr
    assert float(done.stdout.split(" = ")[1]) == pytest.approx(-40.0, abs=0.2)


def test_default_file_in_run_folder(tmp_path):
    shutil.copy(CASES / "thd_ngspice_wrdata.txt", tmp_path / "thd_out.txt")
    done = run_script("--freq", "10e3", "--periods", "2", env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("thd_dbc = ")


def test_function_matches_command(tmp_path):
    time = ngspice_times(8)
    value = signal(time, harmonics=[(3, -66.0, 0.0)])
    assert thd_post.thd_dbc(time, value, FREQ, 4) == pytest.approx(-66.0, abs=0.2)


# bad input

def test_missing_file_fails(tmp_path):
    assert_fails(run_script("--freq", "10e3", "--periods", "4", "--file", str(tmp_path / "absent.txt")), "no such file")


def test_missing_run_folder_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    assert_fails(run("--freq", "10e3", "--periods", "4", env=environment), "SIGNOFF_DIR")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "thd_out.txt"
    path.write_text("")
    assert_fails(run("--freq", "10e3", "--periods", "4", "--file", str(path)), "empty")


@pytest.mark.parametrize("line, message", [
    (" 4.00000000e-04  0.8x0000e-01 \n", "not a number"),
    (" 4.00000000e-04 \n", "expected 2 columns"),
    (" 4.00000000e-04  1.0e-01  2.0e-01 \n", "expected 2 columns"),
    (" 4.00000000e-04  nan \n", "not finite"),
])
def test_garbled_line_fails(tmp_path, line, message):
    time = ngspice_times(8)
    rows = [f"{t: .8e} {v: .8e} \n" for t, v in zip(time, signal(time))]
    rows[len(rows) // 2] = line
    path = tmp_path / "thd_out.txt"
    path.write_text("".join(rows))
    assert_fails(run("--freq", "10e3", "--periods", "4", "--file", str(path)), message)


def test_too_short_record_fails(tmp_path):
    time = ngspice_times(3)
    path = write_wrdata(tmp_path / "thd_out.txt", time, signal(time))
    assert_fails(run("--freq", "10e3", "--periods", "4", "--file", str(path)), "periods long")


def test_time_not_increasing_fails(tmp_path):
    time = ngspice_times(8)
    time[1000] = time[999]
    path = write_wrdata(tmp_path / "thd_out.txt", time, signal(time))
    assert_fails(run("--freq", "10e3", "--periods", "4", "--file", str(path)), "time does not increase")


def test_flat_line_fails(tmp_path):
    time = ngspice_times(8)
    path = write_wrdata(tmp_path / "thd_out.txt", time, np.full_like(time, 0.9))
    assert_fails(run("--freq", "10e3", "--periods", "4", "--file", str(path)), "no fundamental")


def test_wrong_frequency_fails(tmp_path):
    time = ngspice_times(8)
    path = write_wrdata(tmp_path / "thd_out.txt", time, signal(time))
    assert_fails(run("--freq", "2.5e3", "--periods", "1", "--file", str(path)), "no fundamental")


def test_coarse_steps_fail(tmp_path):
    time = ngspice_times(8, fraction=50)
    path = write_wrdata(tmp_path / "thd_out.txt", time, signal(time))
    assert_fails(run("--freq", "10e3", "--periods", "4", "--file", str(path)), "coarser")


@pytest.mark.parametrize("arguments", [
    ["--freq", "0", "--periods", "4"],
    ["--freq", "10e3", "--periods", "0"],
    ["--freq", "10e3"],
])
def test_bad_arguments_fail(tmp_path, arguments):
    path = write_wrdata(tmp_path / "thd_out.txt", ngspice_times(8), signal(ngspice_times(8)))
    done = run(*arguments, "--file", str(path))
    assert done.returncode != 0
    assert "thd_dbc" not in done.stdout
