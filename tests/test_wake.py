import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "wake.py"
sys.path.insert(0, str(ROOT / "benches"))

import wake  # noqa: E402
from settle import MeasurementError  # noqa: E402

US = 1e-6
VF = -0.4
CM0 = -0.9
# three cycles of 22 us: PD falls at 6, 28 and 50 us, each window the last 3 us before the next
EDGES = (6 * US, 28 * US, 50 * US)


def trace(taus, cm_taus, cm_sign=1.0, step=5e-9):
    """vod rises from 0 to VF as 1 - exp(-t/tau) after each edge, and the common mode
    from CM0 (times cm_sign) to VCM as exp(-t/tau_cm); both held at their start in power-down."""
    t = np.arange(0.0, 72 * US, step)
    vod = np.zeros_like(t)
    cm = np.full_like(t, cm_sign * CM0)
    for edge, tau, tau_cm in zip(EDGES, taus, cm_taus):
        awake = (t >= edge) & (t < edge + 16 * US)
        u = t[awake] - edge
        vod[awake] = VF * (1.0 - np.exp(-u / tau))
        cm[awake] = cm_sign * CM0 * np.exp(-u / tau_cm)
    return t, vod, cm


def cycles():
    return [(edge, edge - 2 * US, edge - 0.01 * US, edge + 13 * US, edge + 15.99 * US) for edge in EDGES]


def run(t, vod, cm):
    return [wake.wake(t, vod, cm, edge, (b0, b1), (w0, w1)) for edge, b0, b1, w0, w1 in cycles()]


def write(path, t, vod, cm):
    path.write_text("".join(f"{a:.9e} {b:.9e} {c:.9e}\n" for a, b, c in zip(t, vod, cm)))


def cli(path):
    args = [sys.executable, str(SCRIPT), str(path)]
    for cycle in cycles():
        args += ["--cycle", *(f"{x:.9g}" for x in cycle)]
    return subprocess.run(args, capture_output=True, text=True)


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


def test_known_answer_differential():
    # 1 - exp(-t/tau) reaches 0.1 % of its final value at tau ln(1000) = 6.908 tau
    tau = 0.3 * US
    results = run(*trace([tau] * 3, [0.05 * US] * 3))
    for t_wake, t_dm, t_cm in results:
        assert t_dm == pytest.approx(tau * math.log(1000.0), rel=0.01)
        assert t_wake == t_dm


def test_known_answer_common_mode_binds():
    # 0.9 exp(-t/tau) reaches 25 mV at tau ln(36) = 3.584 tau
    tau_cm = 1.0 * US
    results = run(*trace([0.1 * US] * 3, [tau_cm] * 3))
    for t_wake, t_dm, t_cm in results:
        assert t_cm == pytest.approx(tau_cm * math.log(36.0), rel=0.01)
        assert t_wake == t_cm


def test_common_mode_above_vcm_reads_the_same():
    below = run(*trace([0.1 * US] * 3, [1.0 * US] * 3, cm_sign=1.0))
    above = run(*trace([0.1 * US] * 3, [1.0 * US] * 3, cm_sign=-1.0))
    assert [r[2] for r in above] == pytest.approx([r[2] for r in below], rel=1e-6)


@pytest.mark.parametrize("slow", [0, 1, 2])
def test_worst_cycle_in_any_place(slow, tmp_path):
    taus = [0.2 * US] * 3
    taus[slow] = 0.5 * US
    t, vod, cm = trace(taus, [0.05 * US] * 3)
    write(tmp_path / "w.txt", t, vod, cm)
    run_ = cli(tmp_path / "w.txt")
    assert run_.returncode == 0, run_.stderr
    got = figures(run_.stdout)
    assert got["worst_cycle"] == slow + 1
    assert got["t_wake_us"] == pytest.approx(0.5 * math.log(1000.0), rel=0.01)
    assert got[f"c{slow + 1}_t_wake_us"] == got["t_wake_us"]


def test_never_settled_common_mode_fails():
    t, vod, cm = trace([0.1 * US] * 3, [0.05 * US] * 3)
    cm[(t > 20 * US) & (t < 21 * US)] = 0.05
    with pytest.raises(MeasurementError, match="common mode not settled"):
        run(t, vod, cm)


def test_never_settled_differential_fails():
    t, vod, cm = trace([0.1 * US] * 3, [0.05 * US] * 3)
    vod[(t > 20 * US) & (t < 21 * US)] *= 1.01
    with pytest.raises(MeasurementError, match="not settled in the window"):
        run(t, vod, cm)


def test_missing_file_fails(tmp_path):
    run_ = cli(tmp_path / "absent.txt")
    assert run_.returncode == 1
    assert "no such file" in run_.stderr
    assert "t_wake_us" not in run_.stdout


def test_garbled_trace_fails(tmp_path):
    t, vod, cm = trace([0.1 * US] * 3, [0.05 * US] * 3)
    write(tmp_path / "w.txt", t, vod, cm)
    lines = (tmp_path / "w.txt").read_text().splitlines()
    lines[500] = "1.0e-6 nan"
    (tmp_path / "w.txt").write_text("\n".join(lines) + "\n")
    run_ = cli(tmp_path / "w.txt")
    assert run_.returncode == 1
    assert "expected 3 columns" in run_.stderr


def test_cycles_out_of_order_fail(tmp_path):
    t, vod, cm = trace([0.1 * US] * 3, [0.05 * US] * 3)
    write(tmp_path / "w.txt", t, vod, cm)
    args = [sys.executable, str(SCRIPT), str(tmp_path / "w.txt")]
    for cycle in reversed(cycles()):
        args += ["--cycle", *(f"{x:.9g}" for x in cycle)]
    run_ = subprocess.run(args, capture_output=True, text=True)
    assert run_.returncode == 1
    assert "rise in the order" in run_.stderr
