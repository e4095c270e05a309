"""Tests of the real-number model model/wealdamp.sv through its step testbench
model/tb_step.sv, compiled and run with Icarus Verilog (iverilog -g2012, vvp).

The measurements (trace reader, 0.1 % settling, mid-step slope, noise density)
are written here and tested first on signals with known answers.
"""
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import lti, welch

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "wealdamp.sv"
TB = ROOT / "model" / "tb_step.sv"
CASES = ROOT / "tests" / "cases"

INTEGER_PARAMS = {"NOISE", "SEED", "CM_COLUMN", "CASE", "PINS", "PINS_LATER"}  # every other parameter is real
TIMEOUT_S = 300


# ---------------------------------------------------------------- running

def tool(name):
    """Path of a simulator tool; a missing tool fails the test, it is never a skip."""
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH: the model cannot be compiled or run")
    return path


def p_value(name, value):
    """One -P value as Icarus reads it: integers plain, reals as Python writes them."""
    if name in INTEGER_PARAMS:
        if int(value) != value:
            raise ValueError(f"{name} is an integer parameter, got {value!r}")
        return str(int(value))
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name}: -P cannot carry {value!r}")
    return repr(value)


def compile_model(tmp_path, name, params, sources=(MODEL, TB), top="tb_step", raw=()):
    """Compile into tmp_path/name.vvp. iverilog exits 0 when it cannot parse a -P value
    and keeps the default, so any 'error' on its stderr fails the compile here."""
    vvp_file = tmp_path / f"{name}.vvp"
    cmd = [tool("iverilog"), "-g2012", "-o", str(vvp_file)]
    for key, value in params.items():
        if key == "TRACE":
            cmd.append(f'-P{top}.TRACE="{value}"')
        else:
            cmd.append(f"-P{top}.{key}={p_value(key, value)}")
    cmd += list(raw) + [str(s) for s in sources]
    run = subprocess.run(cmd, capture_output=True, text=True, timeout=TIMEOUT_S)
    if run.returncode != 0 or "error" in run.stderr.lower():
        raise RuntimeError(f"iverilog failed ({run.returncode}): {run.stderr.strip()}")
    return vvp_file


def start_vvp(vvp_file, cwd):
    return subprocess.Popen([tool("vvp"), "-n", str(vvp_file)], cwd=cwd,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def finish_vvp(proc):
    """Wait for a vvp run; a non-zero exit or a time-out is an error."""
    try:
        out, err = proc.communicate(timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        proc.kill()
        proc.communicate()
        raise RuntimeError(f"vvp timed out after {TIMEOUT_S} s")
    if proc.returncode != 0:
        raise RuntimeError(f"vvp exited {proc.returncode}: {(out + err).strip()[-2000:]}")
    return out + err


def run_vvp(vvp_file, cwd, *args):
    """(exit status, stdout + stderr) of one vvp run, for the runs that must fail."""
    run = subprocess.run([tool("vvp"), "-n", str(vvp_file), *args], cwd=cwd, capture_output=True,
                         text=True, timeout=TIMEOUT_S)
    return run.returncode, run.stdout + run.stderr


def read_trace(path, columns=2):
    """The testbench's trace as an array of rows: every line `columns` floats, time rising."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no trace {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if len(lines) < 2:
        raise ValueError(f"{path}: {len(lines)} lines, no trace")
    for number, line in enumerate(lines, 1):
        if len(line.split()) != columns:
            raise ValueError(f"{path}:{number}: expected {columns} fields: {line.strip()!r}")
    try:
        data = np.loadtxt(lines, ndmin=2)
    except ValueError as exc:
        raise ValueError(f"{path}: {exc}") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise ValueError(f"{path}: time does not rise on every line")
    return data


def start_step(tmp_path, name, **params):
    """Compile tb_step with the given parameters and start vvp: (process, trace path)."""
    trace = tmp_path / f"{name}.txt"
    vvp_file = compile_model(tmp_path, name, dict(params, TRACE=str(trace)))
    return start_vvp(vvp_file, tmp_path), trace


def run_step(tmp_path, name, **params):
    """Run tb_step: the trace's columns (t, vod) or (t, vod, vocm error)."""
    proc, trace = start_step(tmp_path, name, **params)
    finish_vvp(proc)
    return read_trace(trace, 3 if params.get("CM_COLUMN", 0) == 1 else 2).T


def run_steps(tmp_path, runs):
    """Several tb_step runs at once, one vvp process (one thread) each: {name: columns}."""
    started = {name: start_step(tmp_path, name, **params) for name, params in runs.items()}
    traces = {}
    for name, (proc, trace) in started.items():
        finish_vvp(proc)
        traces[name] = read_trace(trace, 3 if runs[name].get("CM_COLUMN", 0) == 1 else 2).T
    return traces


# ---------------------------------------------------------------- measurements

def level(t, v, t0, t1):
    """Mean of v over t0 <= t < t1."""
    window = (t >= t0) & (t < t1)
    if window.sum() < 2:
        raise ValueError(f"no samples between {t0:.4g} s and {t1:.4g} s")
    return float(v[window].mean())


def settling(t, v, t_edge, t_next, band=1e-3, window=0.2):
    """0.1 % settling of the step that starts at t_edge and holds until t_next.

    final: the mean over the plateau's last `window`, every sample of which must lie in
    the band; start: the mean over as long just before t_edge. Returns (time from t_edge
    to the last exit of |v - final| > band |step|, interpolated to the band's edge,
    final, step)."""
    span = window * (t_next - t_edge)
    final = level(t, v, t_next - span, t_next)
    start = level(t, v, t_edge - span, t_edge)
    step = final - start
    if step == 0.0:
        raise ValueError("no step")
    limit = band * abs(step)
    err = np.abs(v - final)
    tail = (t >= t_next - span) & (t < t_next)
    if np.any(err[tail] > limit):
        raise ValueError(f"the final window before {t_next:.4g} s is not inside the band: trace too short")
    plateau = np.nonzero((t >= t_edge) & (t < t_next))[0]
    outside = plateau[err[plateau] > limit]
    if outside.size == 0:
        raise ValueError(f"the output never leaves the band after {t_edge:.4g} s")
    last = outside[-1]
    frac = (err[last] - limit) / (err[last] - err[last + 1])
    return t[last] + frac * (t[last + 1] - t[last]) - t_edge, final, step


def mid_slope(t, v, t_edge, t_next, lo=0.3, hi=0.7):
    """Slope (V/s) of v between lo and hi of the way from its level before t_edge to its
    level at the end of the plateau, fitted by a line."""
    span = 0.2 * (t_next - t_edge)
    start = level(t, v, t_edge - span, t_edge)
    final = level(t, v, t_next - span, t_next)
    progress = (v - start) / (final - start)
    part = np.nonzero((t >= t_edge) & (t < t_next) & (progress >= lo) & (progress <= hi))[0]
    if part.size < 10:
        raise ValueError(f"only {part.size} samples between {lo} and {hi} of the step")
    if np.any(np.diff(part) != 1):
        raise ValueError("the output passes the step's middle more than once")
    return float(np.polyfit(t[part], v[part], 1)[0])


def cin_for(f3, rin=4.0e3, rf=16.0e3, cf=0.0):
    """The summing node's own capacitance that puts its pole at f3: 1/(2 pi (rin || rf)(cin + cf)) = f3."""
    return 1.0 / (2 * math.pi * (rin * rf / (rin + rf)) * f3) - cf


def closed_loop(f, RIN=4.0e3, RF=16.0e3, A0=6.5e5, F1=78.0, F2=81.0e6, F3=60.0e6):
    """vod / vn of the model's equations, continuous time."""
    beta = RIN / (RIN + RF)
    s = 2j * np.pi * np.asarray(f, dtype=float)
    loop = A0 / ((1 + s / (2 * np.pi * F1)) * (1 + s / (2 * np.pi * F2)) * (1 + s / (2 * np.pi * F3)))
    return -(1 - beta) * loop / (1 + beta * loop)


def psd(t, v, nperseg):
    """One-sided Welch PSD (Hann, half overlap) of v in V^2/Hz; the time steps must be equal."""
    dt = np.diff(t)
    if not np.allclose(dt, dt[0], rtol=1e-6):
        raise ValueError("time steps are not equal")
    if len(v) < 2 * nperseg:
        raise ValueError(f"{len(v)} samples, fewer than two segments of {nperseg}")
    return welch(v, fs=1.0 / dt[0], nperseg=nperseg)


def in_band(f, f_lo, f_hi, least):
    """Bins in f_lo..f_hi, leaving out those under three resolutions (the window's main
    lobe carries the lowest frequencies into them)."""
    use = (f >= max(f_lo, 3 * f[1])) & (f <= f_hi)
    if use.sum() < least:
        raise ValueError(f"{use.sum()} bins between {f_lo:.3g} and {f_hi:.3g} Hz")
    return use


def density_at(f, p, f_ref, f_lo, f_hi, shape):
    """Density (V/rtHz) at f_ref from the bins in f_lo..f_hi, each divided by the
    expected shape relative to f_ref, shape(f) / shape(f_ref)."""
    use = in_band(f, f_lo, f_hi, 3)
    return math.sqrt(np.mean(p[use] / (shape(f[use]) / shape(f_ref))))


def white_and_flicker(f, p, f_lo, f_hi, shape):
    """Fit p / shape(f) = a + b/f over f_lo..f_hi, each bin weighted by 1/(a + b/f)
    (three passes): returns (white density sqrt(a), 1/f corner b/a)."""
    use = in_band(f, f_lo, f_hi, 5)
    fu, pu = f[use], p[use] / shape(f[use])
    weight = np.full(fu.size, 1.0 / pu.mean())
    for _ in range(3):
        (a, b), *_ = np.linalg.lstsq(np.column_stack([weight, weight / fu]), pu * weight, rcond=None)
        if not (a > 0 and np.all(a + b / fu > 0)):
            raise ValueError(f"no positive fit a + b/f (a = {a:.3g}, b = {b:.3g})")
        weight = 1.0 / (a + b / fu)
    return math.sqrt(a), b / a


# ---------------------------------------------------------------- the measurements on known signals

def exp_step(tau, t_edge, t_end, start, final, dt=0.05e-9):
    t = np.arange(1, int(round(t_end / dt)) + 1) * dt
    return t, np.where(t < t_edge, start, final + (start - final) * np.exp(-(t - t_edge) / tau))


class TestMeasurements:
    @pytest.mark.parametrize("start, final", [(0.25, -0.25), (-0.25, 0.25), (0.1, 0.4)])
    def test_settling_of_an_exponential(self, start, final):
        t, v = exp_step(20e-9, 0.2e-6, 0.6e-6, start, final)
        ts, fin, step = settling(t, v, 0.2e-6, 0.6e-6)
        assert ts == pytest.approx(math.log(1000) * 20e-9, rel=1e-3)
        assert fin == pytest.approx(final, abs=1e-7)
        assert step == pytest.approx(final - start, rel=1e-6)

    @pytest.mark.parametrize("tau_up, tau_down", [(20e-9, 35e-9), (35e-9, 20e-9)])
    def test_settling_of_each_edge_on_its_own(self, tau_up, tau_down):
        t = np.arange(1, 36001) * 0.05e-9
        up = 0.25 - 0.5 * (1 - np.exp(-(t - 0.2e-6) / tau_up))
        down = -0.25 + 0.5 * (1 - np.exp(-(t - 1.0e-6) / tau_down))
        v = np.where(t < 0.2e-6, 0.25, np.where(t < 1.0e-6, up, down))
        assert settling(t, v, 0.2e-6, 1.0e-6)[0] == pytest.approx(math.log(1000) * tau_up, rel=1e-3)
        assert settling(t, v, 1.0e-6, 1.8e-6)[0] == pytest.approx(math.log(1000) * tau_down, rel=1e-3)

    def test_settling_takes_the_last_exit_of_a_ringing_step(self):
        t = np.arange(1, 20001) * 0.05e-9
        tau, period, t0 = 30e-9, 40e-9, 0.1e-6
        v = np.where(t < t0, 0.0, 1.0 - np.exp(-(t - t0) / tau) * np.cos(2 * np.pi * (t - t0) / period))
        ts, _, _ = settling(t, v, t0, 1.0e-6)
        peaks = np.arange(60) * period / 2  # extrema of the cosine, from the edge
        last_out = peaks[np.exp(-peaks / tau) > 1e-3][-1]
        assert last_out < ts < last_out + period / 4

    def test_settling_needs_a_settled_window(self):
        t, v = exp_step(200e-9, 0.2e-6, 0.6e-6, 0.0, 1.0)
        with pytest.raises(ValueError, match="too short"):
            settling(t, v, 0.2e-6, 0.6e-6)

    def test_settling_needs_a_step(self):
        t = np.arange(1, 1001) * 1e-9
        with pytest.raises(ValueError, match="no step"):
            settling(t, np.zeros_like(t), 0.2e-6, 0.6e-6)

    @pytest.mark.parametrize("slope", [20e6, -20e6, -55e6])
    def test_mid_slope_of_a_ramp(self, slope):
        t = np.arange(1, 40001) * 0.05e-9
        start = -0.8 * np.sign(slope)
        v = np.where(t < 0.5e-6, start, np.clip(start + slope * (t - 0.5e-6), -0.8, 0.8))
        assert mid_slope(t, v, 0.5e-6, 2.0e-6) == pytest.approx(slope, rel=1e-6)

    def test_trace_reader_rejects_a_garbled_line(self):
        with pytest.raises(ValueError, match="model_garbled_trace.txt"):
            read_trace(CASES / "model_garbled_trace.txt")

    def test_trace_reader_rejects_a_missing_column(self):
        with pytest.raises(ValueError, match="model_garbled_trace.txt:1: expected 3"):
            read_trace(CASES / "model_garbled_trace.txt", columns=3)

    def test_trace_reader_rejects_a_missing_file(self, tmp_path):
        with pytest.raises(FileNotFoundError):
            read_trace(tmp_path / "none.txt")

    def test_trace_reader_rejects_an_empty_file(self, tmp_path):
        (tmp_path / "empty.txt").write_text("")
        with pytest.raises(ValueError, match="no trace"):
            read_trace(tmp_path / "empty.txt")

    @pytest.mark.parametrize("d", [20e-9, 40e-9])
    def test_density_of_white_noise(self, d):
        # white noise of one-sided density d sampled every dt has variance d^2 / (2 dt)
        rng = np.random.default_rng(3)
        dt = 0.1e-9
        t = np.arange(1, 2 ** 20 + 1) * dt
        v = rng.standard_normal(t.size) * d / math.sqrt(2 * dt)
        f, p = psd(t, v, 2 ** 15)
        assert density_at(f, p, 1e6, 0.5e6, 100e6, np.ones_like) == pytest.approx(d, rel=0.03)

    def test_white_and_flicker_of_a_known_spectrum(self):
        f = np.linspace(0, 5e6, 501)
        p = (10e-9) ** 2 * (1 + 3e5 / np.maximum(f, 1.0)) * 16 * (1 + (f / 20e6) ** 2)
        white, corner = white_and_flicker(f, p, 50e3, 3e6, lambda x: 16 * (1 + (x / 20e6) ** 2))
        assert white == pytest.approx(10e-9, rel=1e-6)
        assert corner == pytest.approx(3e5, rel=1e-6)

    def test_closed_loop_is_the_gain_at_low_frequency(self):
        assert closed_loop(0.0).real == pytest.approx(-4.0, rel=1e-4)
        assert closed_loop(0.0, RF=12e3).real == pytest.approx(-3.0, rel=1e-4)
        assert abs(closed_loop(1e5)) == pytest.approx(4.0, rel=1e-3)


# ---------------------------------------------------------------- compiling and running

class TestRunning:
    def test_missing_iverilog_is_a_failure(self, monkeypatch, tmp_path):
        monkeypatch.setenv("PATH", str(tmp_path))
        with pytest.raises(pytest.fail.Exception, match="iverilog not found"):
            compile_model(tmp_path, "none", {})

    def test_missing_vvp_is_a_failure(self, monkeypatch, tmp_path):
        monkeypatch.setenv("PATH", str(tmp_path))
        with pytest.raises(pytest.fail.Exception, match="vvp not found"):
            run_vvp(tmp_path / "none.vvp", tmp_path)

    def test_unparsed_parameter_value_is_an_error(self, tmp_path):
        with pytest.raises(RuntimeError, match="invalid value"):
            compile_model(tmp_path, "bad", {}, raw=["-Ptb_step.A0=0.0/0.0"])

    def test_unknown_parameter_is_an_error(self, tmp_path):
        with pytest.raises(RuntimeError, match="not found"):
            compile_model(tmp_path, "bad", {"A1": 1.0})

    def test_trace_has_one_line_a_step_after_time_zero(self, tmp_path):
        t, vod = run_step(tmp_path, "lines", T_UP=0.2e-6, T_DOWN=0.4e-6, T_END=0.5e-6)
        assert t.size == 10000
        assert t[0] == pytest.approx(0.05e-9, rel=1e-9)
        assert t[-1] == pytest.approx(0.5e-6, rel=1e-9)
        assert np.allclose(np.diff(t), 0.05e-9, rtol=1e-6)

    def test_plusarg_names_the_trace(self, tmp_path):
        vvp_file = compile_model(tmp_path, "plus", {"T_END": 10e-9})
        status, out = run_vvp(vvp_file, tmp_path, f"+trace={tmp_path / 'plus.txt'}")
        assert status == 0, out
        assert read_trace(tmp_path / "plus.txt").shape == (200, 2)
        assert not (tmp_path / "tb_step.txt").exists()


# ---------------------------------------------------------------- the model

G = 4.0  # RF / RIN at the defaults


def one_pole(tau=20e-9, beta=0.2):
    """Parameters that leave the loop one pole of time constant tau."""
    a0 = 1e9
    return dict(A0=a0, F1=1.0 / (2 * math.pi * tau * a0 * beta), F2=1e13, CIN=cin_for(1e13), SR=1e15)


class TestOnePole:
    """A0 = 1e9, F2 = F3 = 1e13 Hz, SR = 1e15 V/s: one closed-loop pole,
    tau = 1/(2 pi F1 A0 beta) = 20 ns."""

    TAU = 20e-9

    @pytest.fixture(scope="class")
    @classmethod
    def trace(cls, tmp_path_factory):
        return run_step(tmp_path_factory.mktemp("one_pole"), "one_pole", T_UP=0.2e-6, T_DOWN=0.6e-6,
                        T_END=1.0e-6, **one_pole(cls.TAU))

    def test_up_edge_settles_in_ln1000_tau_and_goes_negative(self, trace):
        ts, final, step = settling(*trace, 0.2e-6, 0.6e-6)
        assert ts == pytest.approx(math.log(1000) * self.TAU, rel=0.02)
        assert final == pytest.approx(-G * 0.0625, rel=1e-4)
        assert step == pytest.approx(-G * 0.125, rel=1e-4)

    def test_down_edge_settles_in_ln1000_tau_and_goes_positive(self, trace):
        ts, final, step = settling(*trace, 0.6e-6, 1.0e-6)
        assert ts == pytest.approx(math.log(1000) * self.TAU, rel=0.02)
        assert final == pytest.approx(G * 0.0625, rel=1e-4)
        assert step == pytest.approx(G * 0.125, rel=1e-4)

    @pytest.mark.parametrize("t_edge, sign", [(0.2e-6, -1.0), (0.6e-6, 1.0)])
    def test_trace_follows_the_exponential(self, trace, t_edge, sign):
        t, vod = trace
        t0 = t_edge + 1e-9  # end of the input's edge
        i0 = np.searchsorted(t, t0 - 1e-15)
        after = (t >= t0) & (t < t0 + 200e-9)
        final = sign * G * 0.0625
        expected = final + (vod[i0] - final) * np.exp(-(t[after] - t[i0]) / self.TAU)
        assert np.max(np.abs(vod[after] - expected)) < 2e-3 * G * 0.125


class TestGain:
    @pytest.mark.parametrize("rf", [16e3, 12e3])
    def test_each_plateau_is_minus_rf_over_rin_times_the_input(self, tmp_path, rf):
        t, vod = run_step(tmp_path, "gain", RF4=rf, T_UP=0.5e-6, T_DOWN=1.0e-6, T_END=1.5e-6)
        gain = rf / 4e3
        assert level(t, vod, 0.3e-6, 0.5e-6) == pytest.approx(gain * 0.0625, rel=1e-4)
        assert level(t, vod, 0.8e-6, 1.0e-6) == pytest.approx(-gain * 0.0625, rel=1e-4)
        assert level(t, vod, 1.3e-6, 1.5e-6) == pytest.approx(gain * 0.0625, rel=1e-4)

    def test_states_start_at_the_steady_state(self, tmp_path):
        t, vod = run_step(tmp_path, "start", T_UP=0.5e-6, T_DOWN=1.0e-6, T_END=0.2e-6)
        assert np.max(np.abs(vod - G * 0.0625)) < 1e-5 * G * 0.0625

    @pytest.mark.parametrize("vos", [2e-3, -5e-3])
    def test_offset_is_input_referred_at_the_pins(self, tmp_path, vos):
        t, vod = run_step(tmp_path, "vos", VOS=vos, VSTEP=0.0, T_END=0.2e-6)
        assert level(t, vod, 0.1e-6, 0.2e-6) == pytest.approx(-G * vos, rel=1e-4)

    def test_output_common_mode_is_vcm(self, tmp_path):
        t, vod, vocm = run_step(tmp_path, "cm", CM_COLUMN=1, VCM_V=0.8, T_UP=0.2e-6, T_DOWN=0.4e-6,
                                T_END=0.6e-6)
        assert np.max(np.abs(vocm)) < 1e-12
        assert level(t, vod, 0.3e-6, 0.4e-6) == pytest.approx(-G * 0.0625, rel=1e-4)


class TestSlew:
    """SR = 20 V/us, a 0.4 V input step: the output's 1.6 V swing slews at SR each way."""

    @pytest.fixture(scope="class")
    @classmethod
    def trace(cls, tmp_path_factory):
        return run_step(tmp_path_factory.mktemp("slew"), "slew", SR=20e6, VSTEP=0.4, T_UP=0.3e-6,
                        T_DOWN=0.8e-6, T_END=1.3e-6)

    def test_up_edge_slews_down_at_sr(self, trace):
        assert mid_slope(*trace, 0.3e-6, 0.8e-6) == pytest.approx(-20e6, rel=0.02)

    def test_down_edge_slews_up_at_sr(self, trace):
        assert mid_slope(*trace, 0.8e-6, 1.3e-6) == pytest.approx(20e6, rel=0.02)

    def test_slewed_plateaus_hold_the_gain(self, trace):
        t, vod = trace
        assert level(t, vod, 0.7e-6, 0.8e-6) == pytest.approx(-G * 0.2, rel=1e-4)
        assert level(t, vod, 1.2e-6, 1.3e-6) == pytest.approx(G * 0.2, rel=1e-4)


class TestRecovery:
    """The model open loop (RF = 1e12 RIN) on a 100 ns pulse that drives it far past SR:
    once the pulse ends the output slews on by VREC more than without it, either way."""

    PULSE = dict(RIN=1.0, RF4=1e12, CIN=cin_for(60e6, 1.0, 1e12), SR=20e6, VSTEP=0.1, VOS=0.05, T_UP=0.2e-6, T_DOWN=0.3e-6, T_END=0.8e-6)

    @pytest.fixture(scope="class")
    @classmethod
    def traces(cls, tmp_path_factory):
        up = dict(cls.PULSE)
        down = dict(cls.PULSE, VSTEP=-0.1, VOS=-0.05)
        return run_steps(tmp_path_factory.mktemp("recovery"), {
            "up": up, "up_rec": dict(up, VREC=0.15), "down": down, "down_rec": dict(down, VREC=0.05)})

    @staticmethod
    def rest(trace):
        t, vod = trace
        return np.interp(0.8e-6 - 1e-9, t, vod) - np.interp(0.301e-6, t, vod)

    def test_pulse_up_slews_on_by_vrec(self, traces):
        assert self.rest(traces["up"]) < 0
        assert self.rest(traces["up_rec"]) - self.rest(traces["up"]) == pytest.approx(-0.15, rel=0.02)

    def test_pulse_down_slews_on_by_vrec(self, traces):
        assert self.rest(traces["down"]) > 0
        assert self.rest(traces["down_rec"]) - self.rest(traces["down"]) == pytest.approx(0.05, rel=0.02)

    def test_recovery_slews_at_sr(self, traces):
        # 0.15 V at 20 V/us: 7.5 ns of slewing on once the pulse's edge is over
        t, vod = traces["up_rec"]
        part = (t >= 0.302e-6) & (t <= 0.306e-6)
        assert np.polyfit(t[part], vod[part], 1)[0] == pytest.approx(-20e6, rel=0.02)


class TestTimeStep:
    def test_half_step_moves_the_typical_settling_under_half_a_percent(self, tmp_path):
        edges = dict(T_UP=0.5e-6, T_DOWN=1.0e-6, T_END=1.5e-6)
        traces = run_steps(tmp_path, {"dt50": dict(DT_NS=0.05, **edges), "dt25": dict(DT_NS=0.025, **edges)})
        for t_edge, t_next in ((0.5e-6, 1.0e-6), (1.0e-6, 1.5e-6)):
            coarse = settling(*traces["dt50"], t_edge, t_next)[0]
            fine = settling(*traces["dt25"], t_edge, t_next)[0]
            assert 30e-9 < fine < 200e-9
            assert abs(coarse / fine - 1) < 0.005, (t_edge, coarse, fine)

    def test_step_above_0_1_ns_is_refused(self, tmp_path):
        vvp_file = compile_model(tmp_path, "dt", {"DT_NS": 0.2, "T_END": 10e-9, "TRACE": str(tmp_path / "x.txt")})
        status, out = run_vvp(vvp_file, tmp_path)
        assert status != 0
        assert "DT_NS must be" in out


class TestNonFinite:
    """Real ports in Icarus cannot carry an unknown: an unconnected real input reads
    0.0, so the model sees a finite input (CASE 3 shows it). The model's check on every
    step is therefore that OUTP and OUTN are finite; NaN is tested, unknown cannot be."""

    def harness(self, tmp_path, case):
        vvp_file = compile_model(tmp_path, f"case{case}", {"CASE": case},
                                 sources=(MODEL, CASES / "model_nan_input.sv"), top="model_nan_input")
        return run_vvp(vvp_file, tmp_path)

    def test_finite_pins_run_through(self, tmp_path):
        status, out = self.harness(tmp_path, 0)
        assert status == 0, out
        assert "CASE 0 finished" in out

    def test_nan_input_stops_the_run_naming_the_output(self, tmp_path):
        status, out = self.harness(tmp_path, 1)
        assert status != 0
        assert "output OUTP is not a finite number (nan) at t = 1.005" in out
        assert "finished" not in out

    def test_nan_vcm_stops_the_run_at_time_zero(self, tmp_path):
        status, out = self.harness(tmp_path, 2)
        assert status != 0
        assert "output OUTP is not a finite number (nan) at t = 0.0" in out

    def test_unconnected_input_reads_zero(self, tmp_path):
        status, out = self.harness(tmp_path, 3)
        assert status == 0, out
        # -4 (0 - 0.9 V), within the defaults' RF4/RIN (the tt fit, 4 within 0.05 %) and 1/(A0 beta)
        assert float(re.search(r"vod = (\S+)", out).group(1)) == pytest.approx(3.6, rel=5e-4)

    def test_zero_resistors_stop_the_run_before_a_nan(self, tmp_path):
        # RIN = RF = 0 would make beta = 0/0; the parameter check names RIN first
        vvp_file = compile_model(tmp_path, "r0", {"RIN": 0.0, "RF4": 0.0, "T_END": 10e-9,
                                                   "TRACE": str(tmp_path / "x.txt")})
        status, out = run_vvp(vvp_file, tmp_path)
        assert status != 0
        assert "RIN must be above 0" in out


class TestNoise:
    """NOISE = 1, EN = 20 nV/rtHz, DT_NS = 0.1, no step, 200 us a run.

    The density at 1 kHz cannot be measured here: a 1 kHz bin needs segments of
    several ms and tens of them, about 40 ms of model time, 4e8 steps at 0.1 ns. The
    1/f corner is therefore checked with FC = 300 kHz, where 200 us resolves it, on
    the PSD averaged over three seeds (a single run scatters the fitted corner by
    about 25 %); the bank's 1/f band (3 Hz to 3 MHz) does not depend on FC."""

    EN = 20e-9

    @pytest.fixture(scope="class")
    @classmethod
    def traces(cls, tmp_path_factory):
        base = dict(NOISE=1, EN=cls.EN, DT_NS=0.1, VSTEP=0.0)
        return run_steps(tmp_path_factory.mktemp("noise"), {
            "fc1k": dict(base, FC=1e3, T_END=200e-6),
            "fc300k_1": dict(base, FC=3e5, T_END=200e-6, SEED=1),
            "fc300k_2": dict(base, FC=3e5, T_END=200e-6, SEED=2),
            "fc300k_3": dict(base, FC=3e5, T_END=200e-6, SEED=3),
            "seed1a": dict(base, FC=1e3, T_END=2e-6),
            "seed1b": dict(base, FC=1e3, T_END=2e-6),
            "seed2": dict(base, FC=1e3, T_END=2e-6, SEED=2),
            "off": dict(base, NOISE=0, FC=1e3, T_END=2e-6),
        })

    def test_density_at_100k_is_the_gain_times_en(self, traces):
        # bins 100 kHz to 1 MHz referred to 100 kHz by the expected shape (1 + FC/f) |H(f)|^2
        t, vod = traces["fc1k"]
        f, p = psd(t, vod, 2 ** 18)
        shape = lambda x: (1 + 1e3 / x) * np.abs(closed_loop(x)) ** 2
        assert density_at(f, p, 1e5, 1e5, 1e6, shape) == pytest.approx(G * self.EN, rel=0.15)

    @pytest.fixture(scope="class")
    @classmethod
    def corner_psd(cls, traces):
        spectra = [psd(*traces[f"fc300k_{seed}"], 2 ** 18) for seed in (1, 2, 3)]
        return spectra[0][0], np.mean([p for _, p in spectra], axis=0)

    def test_density_at_the_corner_is_sqrt2_times_the_white(self, corner_psd):
        # input-referred PSD fitted to a + b/f from 50 kHz to 3 MHz; white = EN/sqrt(1 + FC/100 kHz)
        white, corner = white_and_flicker(*corner_psd, 50e3, 3e6, lambda x: np.abs(closed_loop(x)) ** 2)
        assert white == pytest.approx(self.EN / 2.0, rel=0.10)
        assert math.sqrt(1 + corner / 3e5) == pytest.approx(math.sqrt(2), rel=0.12)

    def test_density_at_100k_is_en_whatever_the_corner(self, corner_psd):
        # EN holds at 100 kHz for any FC: with FC = 300 kHz the white is EN/2 and the 1/f
        # part 3 EN^2/4 there; a 1/f part off by 2 either way reads 10 to 18 % off here,
        # three seeds scatter it by about 2.5 %
        shape = lambda x: (1 + 3e5 / x) * np.abs(closed_loop(x)) ** 2
        assert density_at(*corner_psd, 1e5, 1e5, 1e6, shape) == pytest.approx(G * self.EN, rel=0.07)

    def test_same_seed_same_trace(self, traces):
        assert np.array_equal(traces["seed1a"], traces["seed1b"])

    def test_other_seed_other_trace(self, traces):
        a, b = traces["seed1a"][1], traces["seed2"][1]
        assert np.std(a - b) > 0.5 * np.std(a) > 0

    def test_noise_off_adds_exactly_nothing(self, traces):
        assert np.all(traces["off"][1] == 0.0)


class TestLeadCapacitor:
    """CF4 across RF4 (the gain-4 path): the summing node relaxes with pole
    F3 = 1/(2 pi (RIN || RF4)(CIN + CF4)) and follows vod's change by KF = CF4/(CIN + CF4)."""

    RIN, RF = 4.0e3, 16.0e3

    def f3(self, cin, cf):
        return 1.0 / (2 * math.pi * (self.RIN * self.RF / (self.RIN + self.RF)) * (cin + cf))

    @staticmethod
    def rise_time(t, v, t_edge, t_next, fraction):
        """Time from t_edge until v first passes fraction of its way to the plateau's end."""
        start = level(t, v, t_edge - 0.1e-6, t_edge)
        final = level(t, v, t_next - 0.1e-6, t_next)
        progress = (v - start) / (final - start)
        passed = np.nonzero((t > t_edge) & (progress >= fraction))[0]
        if passed.size == 0:
            raise ValueError(f"the output never reaches {fraction} of its step")
        i = passed[0]
        frac = (fraction - progress[i - 1]) / (progress[i] - progress[i - 1])
        return t[i - 1] + frac * (t[i] - t[i - 1]) - t_edge

    @pytest.mark.parametrize("cf", [0.5e-12, 1.0e-12])
    def test_ideal_amplifier_steps_with_rf_cf_both_ways(self, tmp_path, cf):
        # A0 1e9 and GBW 2 GHz: the closed loop is -(RF/RIN)/(1 + s RF CF), 8 or 16 ns
        t, vod = run_step(tmp_path, "ideal", RIN=self.RIN, RF4=self.RF, A0=1e9, F1=2.0, F2=1e13,
                          CIN=1e-12, CF4=cf, SR=1e15, EDGE=0.0, T_UP=0.3e-6, T_DOWN=0.8e-6, T_END=1.3e-6)
        tau = self.RF * cf
        for t_edge, t_next in ((0.3e-6, 0.8e-6), (0.8e-6, 1.3e-6)):
            assert self.rise_time(t, vod, t_edge, t_next, 1 - math.exp(-1)) == pytest.approx(tau, rel=0.05)
        assert level(t, vod, 0.7e-6, 0.8e-6) == pytest.approx(-G * 0.0625, rel=1e-4)
        assert level(t, vod, 1.2e-6, 1.3e-6) == pytest.approx(G * 0.0625, rel=1e-4)

    def test_without_cf_the_ideal_amplifier_is_fast(self, tmp_path):
        # the same node without the lead: no RF CF lag, the 63 % point within a quarter of 8 ns
        t, vod = run_step(tmp_path, "ideal0", RIN=self.RIN, RF4=self.RF, A0=1e9, F1=2.0, F2=1e13,
                          CIN=1e-12, CF4=0.0, SR=1e15, EDGE=0.0, T_UP=0.3e-6, T_DOWN=0.8e-6, T_END=1.3e-6)
        assert self.rise_time(t, vod, 0.3e-6, 0.8e-6, 1 - math.exp(-1)) < 2e-9

    def test_step_settles_as_the_continuous_equations(self, tmp_path):
        # the loop of a tt fit, A0 6.5e5, GBW 45 MHz, p2 81 MHz, CIN 2.5 pF, CF 0.5 pF, no slew limit:
        # vod/vid = -A0 (1-beta) / ((1 + s/w1)(1 + s/w2)(1 + s/w3) + A0 beta (1 + s RF CF))
        a0, gbw, f2, cin, cf = 6.5e5, 45e6, 81e6, 2.5e-12, 0.5e-12
        f3 = self.f3(cin, cf)
        beta = self.RIN / (self.RIN + self.RF)
        poles = np.polymul(np.polymul([a0 / (2 * math.pi * gbw), 1], [1 / (2 * math.pi * f2), 1]),
                           [1 / (2 * math.pi * f3), 1])
        loop = lti([-a0 * (1 - beta) * 0.125], np.polyadd(poles, a0 * beta * np.array([self.RF * cf, 1])))
        tc = np.linspace(0, 0.4e-6, 400001)
        _, vc = loop.step(T=tc)
        outside = np.nonzero(np.abs(vc - vc[-1]) > 1e-3 * abs(vc[-1]))[0][-1]
        t_continuous = tc[outside]
        assert 60e-9 < t_continuous < 200e-9
        t, vod = run_step(tmp_path, "tt_like", RIN=self.RIN, RF4=self.RF, A0=a0, F1=gbw / a0, F2=f2, CIN=cin,
                          CF4=cf, SR=1e15, EDGE=0.0, T_UP=0.2e-6, T_DOWN=0.6e-6, T_END=1.0e-6)
        assert settling(t, vod, 0.2e-6, 0.6e-6)[0] == pytest.approx(t_continuous, rel=2e-3)
        assert settling(t, vod, 0.6e-6, 1.0e-6)[0] == pytest.approx(t_continuous, rel=2e-3)

    @pytest.mark.parametrize("params, message", [({"CF4": -1e-13}, "CF4 must be at least 0 F"),
                                                 ({"RF2": -8e3}, "RF2 must be above 0 ohm"),
                                                 ({"CIN": 0.0}, "CIN must be above 0 F"),
                                                 ({"CIN": -1e-12}, "CIN must be above 0 F")])
    def test_negative_cf_rf_or_no_cin_is_refused(self, tmp_path, params, message):
        vvp_file = compile_model(tmp_path, "bad_cf", {**params, "T_END": 10e-9, "TRACE": str(tmp_path / "x.txt")})
        status, out = run_vvp(vvp_file, tmp_path)
        assert status != 0
        assert message in out
        assert not (tmp_path / "x.txt").exists() or (tmp_path / "x.txt").read_text() == ""

    def test_garbled_cf_is_a_compile_error(self, tmp_path):
        with pytest.raises(RuntimeError, match="invalid value"):
            compile_model(tmp_path, "bad", {}, raw=["-Ptb_step.CF4=0.5p"])


class TestGainFour:
    """At gain 4 with PD low the model computes, to the bit, what it computed before the pins
    (tests/cases/model_wealdamp_gain4.sv) and, with no lead, before the lead capacitor
    (tests/cases/model_wealdamp_nolead.sv): tests/cases/model_gain4.sv compares every output."""

    COUNTS = re.compile(r"steps 20000, differing from before the pins (\d+), from before the lead (\d+),")

    def harness(self, tmp_path, name, **params):
        vvp_file = compile_model(tmp_path, name, params, top="model_gain4",
                                 sources=(MODEL, CASES / "model_wealdamp_gain4.sv", CASES / "model_wealdamp_nolead.sv",
                                          CASES / "model_gain4.sv"))
        status, out = run_vvp(vvp_file, tmp_path)
        assert status == 0, out
        return tuple(int(n) for n in self.COUNTS.search(out).groups())

    @pytest.mark.parametrize("noise", [0, 1])
    @pytest.mark.parametrize("pins", [0b0100, 0b0000])
    def test_gain_four_is_the_model_before_the_pins_to_the_bit(self, tmp_path, noise, pins):
        # S4 high, or every pin low
        assert self.harness(tmp_path, f"g4_{noise}_{pins}", NOISE=noise, PINS=pins)[0] == 0

    @pytest.mark.parametrize("noise", [0, 1])
    def test_without_a_lead_it_is_the_model_before_the_lead_to_the_bit(self, tmp_path, noise):
        assert self.harness(tmp_path, f"nolead{noise}", NOISE=noise, CF=0.0) == (0, 0)

    def test_the_bit_comparison_sees_a_tenth_of_a_femtofarad(self, tmp_path):
        # every step after the first differs once the leads differ
        assert self.harness(tmp_path, "tiny", CF_OLD=1e-16)[0] > 19000

    def test_the_bit_comparison_sees_another_path(self, tmp_path):
        # S2 high and S4 high: the gain-2 path in parallel
        assert self.harness(tmp_path, "two", PINS=0b0110)[0] == 20000


# ---------------------------------------------------------------- the pins

# four paths of distinct, unrounded ratios: a path read in another's place, or a factor of 2, shows
RPATH = {1: 3.0e3, 2: 9.0e3, 4: 16.0e3, 8: 40.0e3}
PATHS = {f"RF{gain}": r for gain, r in RPATH.items()}


def parallel(*rs):
    return 1.0 / sum(1.0 / r for r in rs)


class TestPaths:
    """Each pin closes its own path: the plateaus are -RF/RIN times the input, RF the closed
    paths in parallel; every pin low closes the gain-4 path."""

    @pytest.mark.parametrize("pins, rf", [
        (0b0001, RPATH[1]), (0b0010, RPATH[2]), (0b0100, RPATH[4]), (0b1000, RPATH[8]),  # one path
        (0b0000, RPATH[4]),                                                              # every pin low
        (0b0011, parallel(RPATH[1], RPATH[2])), (0b1100, parallel(RPATH[4], RPATH[8])),  # two paths
        (0b1001, parallel(RPATH[1], RPATH[8])), (0b1111, parallel(*RPATH.values()))])
    def test_plateaus_follow_the_closed_paths(self, tmp_path, pins, rf):
        t, vod = run_step(tmp_path, f"pins{pins}", PINS=pins, **PATHS, T_UP=0.5e-6, T_DOWN=1.0e-6, T_END=1.5e-6)
        gain = rf / 4e3
        assert level(t, vod, 0.3e-6, 0.5e-6) == pytest.approx(gain * 0.0625, rel=1e-4)
        assert level(t, vod, 0.8e-6, 1.0e-6) == pytest.approx(-gain * 0.0625, rel=1e-4)

    def test_gain_change_settles_on_the_new_path(self, tmp_path):
        # S1 closes beside S4 at 0.6 us, as a gain change's first clock does
        t, vod = run_step(tmp_path, "change", **PATHS, PINS=0b0100, PINS_LATER=0b0101, T_PINS=0.6e-6,
                          T_UP=0.2e-6, T_DOWN=1.0e-6, T_END=1.5e-6)
        assert level(t, vod, 0.5e-6, 0.6e-6) == pytest.approx(-4.0 * 0.0625, rel=1e-4)
        assert level(t, vod, 0.9e-6, 1.0e-6) == pytest.approx(-0.0625 * parallel(RPATH[1], RPATH[4]) / 4e3, rel=1e-4)
        assert level(t, vod, 1.4e-6, 1.5e-6) == pytest.approx(0.0625 * parallel(RPATH[1], RPATH[4]) / 4e3, rel=1e-4)

    def test_pins_beyond_four_bits_are_refused(self, tmp_path):
        vvp_file = compile_model(tmp_path, "pins16", {"PINS": 16, "T_END": 10e-9, "TRACE": str(tmp_path / "x.txt")})
        status, out = run_vvp(vvp_file, tmp_path)
        assert status != 0
        assert "PINS and PINS_LATER must be 4 bits, got 16 and 4" in out

    def test_settling_follows_the_path_beta(self, tmp_path):
        # one pole, tau = 1/(2 pi F1 A0 beta): at gain 1 beta = 4/7 (RF1 3 kohm), 7 ns against the 20 ns of gain 4
        params = dict(one_pole(20e-9), **PATHS, T_UP=0.2e-6, T_DOWN=0.6e-6, T_END=1.0e-6)
        t, vod = run_step(tmp_path, "beta1", PINS=0b0001, **params)
        tau = 20e-9 * 0.2 / (4e3 / 7e3)
        assert settling(t, vod, 0.2e-6, 0.6e-6)[0] == pytest.approx(math.log(1000) * tau, rel=0.03)


class TestPowerDown:
    """PD high: every path open and OUTP = OUTN = 0.0 exactly."""

    @pytest.fixture(scope="class")
    @classmethod
    def trace(cls, tmp_path_factory):
        return run_step(tmp_path_factory.mktemp("pd"), "pd", CM_COLUMN=1, PD_FROM=0.3e-6, PD_UNTIL=0.7e-6,
                        T_UP=0.5e-6, T_DOWN=1.4e-6, T_END=1.5e-6)

    def test_outputs_are_at_vss_while_pd_is_high(self, trace):
        t, vod, vocm = trace
        down = (t >= 0.3e-6) & (t < 0.7e-6)
        assert down.sum() == 8000
        assert np.all(vod[down] == 0.0)
        assert np.all(vocm[down] == -0.9)  # (OUTP + OUTN)/2 - VCM with both at 0.0

    def test_awake_before_and_after(self, trace):
        t, vod, vocm = trace
        assert level(t, vod, 0.2e-6, 0.3e-6) == pytest.approx(G * 0.0625, rel=1e-4)
        assert level(t, vod, 1.2e-6, 1.4e-6) == pytest.approx(-G * 0.0625, rel=1e-4)
        assert np.max(np.abs(vocm[t > 1.2e-6])) < 1e-12

    def test_powered_down_from_time_zero(self, tmp_path):
        t, vod, vocm = run_step(tmp_path, "pd0", CM_COLUMN=1, PD_FROM=0.0, PD_UNTIL=1.0, T_END=0.1e-6)
        assert np.all(vod == 0.0) and np.all(vocm == -0.9)


def wake_of(t, vod, vocm, edge, end):
    """benches/wake.py's measure: (t_wake, t_dm, t_cm) of the fall at edge, the last 0.3 us before end its window."""
    sys.path.insert(0, str(ROOT / "benches"))
    import wake
    return wake.wake(t, vod, vocm, edge, (edge - 0.1e-6, edge - 1e-9), (end - 0.3e-6, end - 1e-9))


class TestWake:
    """PD falls at 0.2 us with a held input; one closed-loop pole, tau = 20 ns, no slew limit.
    The loop is dead for TWAKE and then rises from rest: 0.1 % of the final vod at
    TWAKE + tau ln 1000. The common mode's error is -VCM exp(-t/TCM) from the fall: within
    25 mV at TCM ln(VCM / 25 mV)."""

    TAU = 20e-9
    LOOP = math.log(1000) * 20e-9         # 138.2 ns
    BASE = dict(CM_COLUMN=1, PD_FROM=0.0, PD_UNTIL=0.2e-6, VSTEP=-0.1, T_UP=1.0, T_DOWN=2.0, T_END=1.5e-6,
                VCM_V=0.9)

    def run(self, tmp_path, name, **params):
        t, vod, vocm = run_step(tmp_path, name, **one_pole(self.TAU), **{**self.BASE, **params})
        return t, vod, vocm, wake_of(t, vod, vocm, 0.2e-6, 1.5e-6)

    def test_the_loop_wakes_after_its_dead_time(self, tmp_path):
        t, vod, vocm, (t_wake, t_dm, t_cm) = self.run(tmp_path, "dead", TWAKE=0.5e-6, TCM=0.05e-6)
        assert t_dm == pytest.approx(0.5e-6 + self.LOOP, abs=1e-9)            # 638.2 ns
        assert t_cm == pytest.approx(0.05e-6 * math.log(0.9 / 0.025), abs=0.2e-9)  # 179.2 ns
        assert t_wake == t_dm
        dead = (t >= 0.2e-6) & (t < 0.7e-6 - 1e-12)
        assert np.all(vod[dead] == 0.0)
        assert level(t, vod, 1.2e-6, 1.5e-6) == pytest.approx(-G * 0.05, rel=1e-4)

    def test_the_common_mode_binds_when_slower(self, tmp_path):
        t, vod, vocm, (t_wake, t_dm, t_cm) = self.run(tmp_path, "cm", TWAKE=0.1e-6, TCM=0.25e-6)
        assert t_cm == pytest.approx(0.25e-6 * math.log(0.9 / 0.025), abs=0.2e-9)  # 895.9 ns
        assert t_dm == pytest.approx(0.1e-6 + self.LOOP, abs=1e-9)
        assert t_wake == t_cm
        after = t >= 0.2e-6
        expected = -0.9 * np.exp(-(t[after] - 0.2e-6 + 0.05e-9) / 0.25e-6)   # one step's decay at the fall's step
        assert np.max(np.abs(vocm[after] - expected)) < 1e-9

    def test_no_dead_time_is_the_loop_from_rest(self, tmp_path):
        t, vod, vocm, (t_wake, t_dm, t_cm) = self.run(tmp_path, "none", TWAKE=0.0, TCM=0.0)
        assert t_dm == pytest.approx(self.LOOP, rel=0.02)
        assert t_cm == 0.0


class TestPins:
    """tests/cases/model_pins.sv: the model at its defaults (the tt fit) with its logic pins driven,
    left open (z: the run stops), or x (powered down until every pin has been known, then the run
    stops)."""

    def harness(self, tmp_path, case):
        vvp_file = compile_model(tmp_path, f"pins{case}", {"CASE": case},
                                 sources=(MODEL, CASES / "model_pins.sv"), top="model_pins")
        return run_vvp(vvp_file, tmp_path)

    def test_defaults_give_each_path_its_gain(self, tmp_path):
        status, out = self.harness(tmp_path, 0)
        assert status == 0, out
        gains = {int(g): float(v) for g, v in re.findall(r"gain pins (\d+): (\S+)", out)}
        assert set(gains) == {0, 1, 2, 4, 8}
        for pins, gain in gains.items():
            assert gain == pytest.approx(pins or 4, rel=1e-3), pins

    @pytest.mark.parametrize("case, message", [(1, "pin PD is z, not 0 or 1, at t = 5.000000e-11 s"),
                                               (2, "pin S2 is x, not 0 or 1, at t = 1.005000e-08 s"),
                                               (3, "pin S8 is z, not 0 or 1, at t = 5.000000e-11 s")])
    def test_an_unknown_pin_stops_the_run_naming_it(self, tmp_path, case, message):
        status, out = self.harness(tmp_path, case)
        assert status != 0
        assert message in out
        assert "finished" not in out

    def test_pins_unknown_at_time_zero_start_powered_down(self, tmp_path):
        status, out = self.harness(tmp_path, 4)
        assert status == 0, out
        assert "CASE 4 at time 0: outp 0, outn 0" in out

    def test_pins_unknown_until_the_control_block_s_reset_hold_it_powered_down(self, tmp_path):
        status, out = self.harness(tmp_path, 5)
        assert status == 0, out
        assert "CASE 5 at 40 ns: outp 0, outn 0" in out
        assert "CASE 5 finished" in out
