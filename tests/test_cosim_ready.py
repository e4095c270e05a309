"""benches/cosim_ready.py on synthetic traces of the control block's run in the circuit."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "benches" / "cosim_ready.py"
sys.path.insert(0, str(ROOT / "benches"))

import cosim_ready  # noqa: E402
from settle import MeasurementError  # noqa: E402

# cosim_known.txt is piecewise linear, each column on its own knots, all of them samples:
# vid 0.1 V from 0.5 us; ready crosses 0.5 rising at 2, 4, 6 and 9 us and falling at 3, 5 and 7 us;
# at each rise vod = -0.1 G (1 + e) with G 4, 1, 8, 4 and e +0.2, -0.5, +0.3, -0.1 %, and 20 ns before
# the next fall (or at the end) vod = that / (1 + s) with s 0.05, -0.02, 0.09, 0.01 %; cm_err 3, -7,
# 5 and 2 mV at the rises, 30 to 900 mV away from them
KNOWN = CASES / "cosim_known.txt"
GAINS = ["4", "1", "8", "4"]
RISES_US = [2.0, 4.0, 6.0, 9.0]
GAIN_ERR = [0.2, -0.5, 0.3, -0.1]
VOCM_MV = [3.0, -7.0, 5.0, 2.0]
SETTLE = [0.05, -0.02, 0.09, 0.01]


def cli(path, gains=GAINS, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), "--gains", *gains, *extra],
                          capture_output=True, text=True)


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


def write(path, t, vod, vid, cm, ready):
    path.write_text("".join(f"{row[0]:.9e} {row[1]:.9e} {row[2]:.9e} {row[3]:.9e} {row[4]:.9e}\n"
                            for row in zip(t, vod, vid, cm, ready)))


def two_steps(errors, vocm):
    """Two rises at gain 2, at 1 and 3 us, with the given gain errors (%) and cm errors (V)."""
    t = np.linspace(0.0, 4e-6, 4001)
    ready = np.where((t > 1e-6) & (t < 2e-6) | (t > 3e-6), 1.0, 0.0)
    first = t < 2.5e-6
    vod = np.where(first, -0.2 * (1 + errors[0] / 100), -0.2 * (1 + errors[1] / 100))
    cm = np.where(first, vocm[0], vocm[1])
    return t, vod, np.full_like(t, 0.1), cm, ready


def test_known_answer():
    run = cli(KNOWN)
    assert run.returncode == 0, run.stderr
    found = figures(run.stdout)
    assert found["ready_rises"] == 4
    for number, (t_us, err, vocm, settle) in enumerate(zip(RISES_US, GAIN_ERR, VOCM_MV, SETTLE), 1):
        # a falling edge read as a rise, a gain off by 2 or of the wrong sign miss these by far
        assert found[f"r{number}_t_us"] == pytest.approx(t_us, abs=1e-6)
        assert found[f"r{number}_gain_err_pct"] == pytest.approx(err, abs=1e-4)
        assert found[f"r{number}_vocm_err_mv"] == pytest.approx(vocm, abs=1e-4)
        assert found[f"r{number}_settle_pct"] == pytest.approx(settle, abs=1e-4)
    assert found["ready_gain_err_pct"] == pytest.approx(-0.5, abs=1e-4)
    assert found["ready_vocm_err_mv"] == pytest.approx(7.0, abs=1e-4)
    assert found["ready_settle_pct"] == pytest.approx(0.09, abs=1e-4)


def test_gains_in_another_order_read_as_errors():
    # the same trace against gains 1, 4, 8, 4: the first two rises are off by a factor of 4
    found = figures(cli(KNOWN, ["1", "4", "8", "4"]).stdout)
    assert found["r1_gain_err_pct"] == pytest.approx(300.0 * (1 + GAIN_ERR[0] / 100) + GAIN_ERR[0], abs=1e-3)
    assert found["ready_gain_err_pct"] == found["r1_gain_err_pct"]


@pytest.mark.parametrize("errors, worst", [((0.2, -0.6), -0.6), ((-0.6, 0.2), -0.6),
                                           ((0.6, -0.2), 0.6), ((-0.2, 0.6), 0.6)])
def test_worst_gain_error_is_the_largest_either_order(tmp_path, errors, worst):
    write(tmp_path / "trace.txt", *two_steps(errors, (0.0, 0.0)))
    run = cli(tmp_path / "trace.txt", ["2", "2"])
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["ready_gain_err_pct"] == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("vocm, worst", [((0.004, -0.011), 11.0), ((-0.011, 0.004), 11.0),
                                         ((0.011, -0.004), 11.0), ((-0.004, 0.011), 11.0)])
def test_worst_common_mode_is_the_largest_magnitude_either_order(tmp_path, vocm, worst):
    write(tmp_path / "trace.txt", *two_steps((0.0, 0.0), vocm))
    run = cli(tmp_path / "trace.txt", ["2", "2"])
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["ready_vocm_err_mv"] == pytest.approx(worst, abs=1e-6)


def test_a_glitch_of_ready_is_no_rise(tmp_path):
    t, vod, vid, cm, ready = two_steps((0.0, 0.0), (0.0, 0.0))
    ready[(t > 2.4e-6) & (t < 2.45e-6)] = 0.6
    write(tmp_path / "trace.txt", t, vod, vid, cm, ready)
    assert figures(cli(tmp_path / "trace.txt", ["2", "2"]).stdout)["ready_rises"] == 2


def test_wrong_number_of_rises_fails():
    for gains in (GAINS[:3], GAINS + ["4"]):
        run = cli(KNOWN, gains)
        assert run.returncode != 0
        assert "ready rises 4 times" in run.stderr
        assert "=" not in run.stdout


def test_ready_that_never_rises_fails(tmp_path):
    t, vod, vid, cm, _ = two_steps((0.0, 0.0), (0.0, 0.0))
    write(tmp_path / "trace.txt", t, vod, vid, cm, np.zeros_like(t))
    run = cli(tmp_path / "trace.txt", ["2", "2"])
    assert run.returncode != 0
    assert "ready never rises" in run.stderr


def test_no_input_fails(tmp_path):
    t, vod, _, cm, ready = two_steps((0.0, 0.0), (0.0, 0.0))
    write(tmp_path / "trace.txt", t, vod, np.zeros_like(t), cm, ready)
    run = cli(tmp_path / "trace.txt", ["2", "2"])
    assert run.returncode != 0
    assert "no gain to read" in run.stderr


@pytest.mark.parametrize("name", ["cosim_garbled.txt", "cosim_four_columns.txt", "no_such_trace.txt"])
def test_missing_or_garbled_trace_fails(name):
    run = cli(CASES / name)
    assert run.returncode != 0
    assert "cosim_ready: ERROR" in run.stderr
    assert "=" not in run.stdout


def test_time_going_back_fails(tmp_path):
    rows = KNOWN.read_text().splitlines()
    rows[5], rows[6] = rows[6], rows[5]
    (tmp_path / "trace.txt").write_text("\n".join(rows) + "\n")
    run = cli(tmp_path / "trace.txt")
    assert run.returncode != 0
    assert "time does not increase" in run.stderr


def test_reader_raises_on_a_binary_file(tmp_path):
    (tmp_path / "trace.txt").write_bytes(b"\x00\x01\x02" * 20)
    with pytest.raises(MeasurementError):
        cosim_ready.read_trace(tmp_path / "trace.txt")
