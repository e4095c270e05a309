#!/usr/bin/env python3
"""wealdamp's real-number model against its transistors on a 0.5 V differential step,
and its wake-up from power-down against theirs.

signoff's command bench `model`, once a corner: the model's parameters come from block
runs at the corner, made here and shared with no other bench.
"""
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402
import settle  # noqa: E402
import wake  # noqa: E402

PARAM = re.compile(r"(\w+)=([-+0-9.eE]+)(meg|[munpf])?(?=\s|$)", re.IGNORECASE)
SCALE = {None: 1.0, "meg": 1e6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def deck_params(*decks):
    """The plain numbers of the decks' .param lines, in SI units."""
    found = {}
    for deck in decks:
        for line in (ROOT / "benches" / deck).read_text().splitlines():
            if line.lower().startswith(".param"):
                for name, number, unit in PARAM.findall(line):
                    found[name.lower()] = float(number) * SCALE[unit.lower() or None]
    return found


# the step as benches/model_step.sp and step.inc run it; the model's testbench runs the same
_step = deck_params("model_step.sp", "step.inc")
STEP = {"VSTEP": _step["vstep"], "T_UP": _step["tup"], "T_DOWN": _step["tdown"], "T_END": _step["tend"],
        "EDGE": _step["edge"]}
# the open-loop pulse of benches/model_slew.sp, whose measures read the output at the
# pulse's end (t1 + hold + edge) and REST later
_pulse = deck_params("model_slew.sp")
PULSE = {"VSTEP": _pulse["vstep"], "T_UP": _pulse["t1"], "HOLD": _pulse["hold"], "EDGE": _pulse["edge"],
         "REST": 449e-9}
# one power-down cycle of benches/model_wake.sp: PD falls at pd_t0 + pd_width, then WAKE_AWAKE awake;
# benches/wake.py's cycle reads the 2 us before the fall and the last 3 us awake
_wake = deck_params("model_wake.sp")
WAKE_AWAKE = 10e-6
WAKE_EDGE = _wake["pd_t0"] + _wake["pd_width"]
WAKE_BEFORE = (WAKE_EDGE - 2e-6, WAKE_EDGE - 0.01e-6)
WAKE_WINDOW = (WAKE_EDGE + WAKE_AWAKE - 3e-6, WAKE_EDGE + WAKE_AWAKE - 0.01e-6)
WAKE_HOLD = 0.4      # the held differential output of model_wake.sp at every gain, V
MODEL_FALL = 2.5e-6  # PD's fall in the model's run, which starts powered down
TWAKE_REF = 0.2e-6   # the dead time of the model's first wake run, from which its loop's own settling is read
GAINS = (1, 2, 4, 8)  # the feedback paths, each read by model_fbnet.sp at its gset
R_SOURCE = 100.0     # the sources' resistance in benches/model_step.sp, model_slew.sp and model_wake.sp
BEFORE = 0.2e-6      # v_initial: the 200 ns before each edge
WINDOW = 0.3e-6      # v_final: the 300 ns before the next edge (or the end)
DT_NS = 0.05         # the model's time step
DT_SHIFT_MAX_PCT = 0.5   # the model's figure may move this much at half the step
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s+at\s*=.*)?\s*$")
INCLUDE = re.compile(r"^(\.include\s+)(\S+)\s*$", re.IGNORECASE)


class BenchError(Exception):
    pass


def environment():
    env = {}
    # SPICE_USERINIT_DIR holds signoff's start-up file (one thread, the kit's compatibility mode)
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SPICE_USERINIT_DIR"):
        value = os.environ.get(key)
        if not value:
            raise BenchError(f"{key} is not set: run as signoff's command bench")
        env[key] = value
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[key]).is_file():
            raise BenchError(f"{key}: no such file {env[key]}")
    return env


def deck_text(env, bench, params=None):
    """A bench deck with this corner's header and netlist, its own includes made absolute, and
    params as .param lines before its .end (the last .param of a name is the one ngspice takes)."""
    path = ROOT / "benches" / bench
    if not path.is_file():
        raise BenchError(f"no deck {path}")
    lines = path.read_text().splitlines()
    out = [lines[0], f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(2)):
            line = match.group(1) + str(ROOT / match.group(2))
        out.append(line)
    if params:
        ends = [k for k, line in enumerate(out) if line.strip().lower() == ".end"]
        if not ends:
            raise BenchError(f"{bench}: no .end line to set {', '.join(params)} before")
        out[ends[-1]:ends[-1]] = [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(out) + "\n"


def ngspice(env, bench, name, minutes=20, params=None):
    """Runs one deck in its own folder; returns its folder and printed figures."""
    folder = Path(env["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(deck_text(env, bench, params))
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                                text=True, timeout=60 * minutes)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran over {minutes} minutes") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {result.returncode}; see {folder / 'run.log'}")
    for bad in ("Error", "error:", "failed", "Fatal"):
        for line in log.splitlines():
            if bad in line and "no error" not in line.lower():
                raise BenchError(f"{name}: ngspice says '{line.strip()}'; see {folder / 'run.log'}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return folder, figures


def need(figures, bench, *names):
    missing = [n for n in names if n not in figures or not math.isfinite(figures[n])]
    if missing:
        raise BenchError(f"{bench}: no figure {', '.join(missing)}")
    return [figures[n] for n in names]


def fit_loop(a0, gbw, f2, beta, ugf, pm_deg, fz=math.inf):
    """GBW and F3 such that beta A0 (1 + s/wz) / ((1 + s/w1)(1 + s/w2)(1 + s/w3)), w1 = 2 pi GBW / A0
    and wz = 2 pi fz = 1/(Rf Cf), crosses unity at ugf with phase pm_deg - 180 (fz = inf: no zero)."""
    if not fz > 0:
        raise BenchError(f"the lead's zero must lie above 0 Hz, got {fz} Hz")
    for _ in range(50):
        f1 = gbw / a0
        zero_deg = math.degrees(math.atan(ugf / fz))
        rest = 180.0 - pm_deg - math.degrees(math.atan(ugf / f1) + math.atan(ugf / f2)) + zero_deg
        if rest <= 0.5:
            raise BenchError(f"loop_dm's phase at {ugf / 1e6:.2f} MHz ({pm_deg - 180:.1f} deg) leaves no "
                             f"room for a third pole after A0, GBW, p2 and the lead's zero ({rest:.2f} deg): "
                             f"the fit fails")
        if rest >= 89.5:
            raise BenchError(f"loop_dm's phase at {ugf / 1e6:.2f} MHz ({pm_deg - 180:.1f} deg) is more than "
                             f"A0, GBW, p2 and the lead's zero at {fz / 1e6:.2f} MHz leave with any third pole "
                             f"({rest:.2f} deg of 90 for it): the fit fails")
        f3 = ugf / math.tan(math.radians(rest))
        mag = beta * a0 * math.sqrt(1 + (ugf / fz) ** 2) / math.sqrt(
            (1 + (ugf / f1) ** 2) * (1 + (ugf / f2) ** 2) * (1 + (ugf / f3) ** 2))
        if abs(mag - 1) < 1e-9:
            return gbw, f1, f3
        gbw /= mag
    raise BenchError("the loop fit did not converge in 50 rounds")


def lead_zero(rf, cf_ff):
    """Cf in farads from model_fbnet's cf_ff, and its zero 1/(2 pi Rf Cf) in the loop (inf with no Cf)."""
    if not (math.isfinite(cf_ff) and cf_ff >= 0):
        raise BenchError(f"model_fbnet: the lead capacitor reads {cf_ff:.4g} fF, not a capacitance")
    cf = cf_ff * 1e-15
    return cf, (1 / (2 * math.pi * rf * cf) if cf > 0 else math.inf)


def lead(rin, rf, f3, cf):
    """KF = Cf/(Cin + Cf) and Cin of the summing node whose pole F3 = 1/(2 pi (Rin || Rf)(Cin + Cf)).

    cf is lead_zero's, which has checked the reading."""
    total = 1 / (2 * math.pi * (rin * rf / (rin + rf)) * f3)
    if not cf < total:
        raise BenchError(f"the fitted summing-node pole {f3 / 1e6:.3f} MHz leaves {total * 1e15:.1f} fF on the "
                         f"node, no more than the lead capacitor's {cf * 1e15:.1f} fF: no Cin fits")
    return cf / total, total - cf


def icarus(env, params, name):
    """The model's step in Icarus; returns the trace's path."""
    folder = Path(env["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    trace = folder / "trace.txt"
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    command = ["iverilog", "-g2012", "-o", str(folder / "sim.vvp")]
    for key, value in params.items():
        command.append(f"-Ptb_step.{key}={value!r}" if isinstance(value, float) else f"-Ptb_step.{key}={value}")
    command += [f'-Ptb_step.TRACE="{trace}"', str(ROOT / "model" / "wealdamp.sv"), str(ROOT / "model" / "tb_step.sv")]
    log = []
    for step in (command, ["vvp", "-n", str(folder / "sim.vvp")]):
        result = subprocess.run(step, cwd=folder, capture_output=True, text=True, timeout=600)
        log.append(" ".join(step) + "\n" + result.stdout + result.stderr)
        # iverilog keeps a parameter's default, with exit status 0, when -P cannot be parsed
        if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
            (folder / "run.log").write_text("\n".join(log))
            raise BenchError(f"{name}: {step[0]} exited {result.returncode}; see {folder / 'run.log'}")
    (folder / "run.log").write_text("\n".join(log))
    return trace


def flicker_corner(vn_100k, vn_1k):
    """FC of S(f) = EW^2 (1 + FC/f) through the noise bench's densities at 1 and 100 kHz."""
    ratio = (vn_1k / vn_100k) ** 2
    if not 1.0 < ratio < 100.0:
        raise BenchError(f"noise: {vn_1k} nV/rtHz at 1 kHz against {vn_100k} at 100 kHz is no 1/f "
                         f"corner between 1 and 100 kHz's reach")
    return (ratio - 1.0) / (1e-3 - ratio * 1e-5)


def recovery(env, a0, f1, f2, f3, sr, rin, rf, cont):
    """VREC, and the model's own continuation without it: the model run open loop (RF a
    million million times RIN) on the block run's pulse, the step it puts on the pair."""
    pulse = PULSE["VSTEP"] * rf / (R_SOURCE + rin + rf)
    t_up, t_down = PULSE["T_UP"], PULSE["T_UP"] + PULSE["HOLD"]
    t_end, t_rest = t_down + PULSE["EDGE"], t_down + PULSE["EDGE"] + PULSE["REST"]
    params = {"RIN": 1.0, "RF4": 1e12, "CF4": 0.0, "CIN": lead(1.0, 1e12, f3, 0.0)[1], "A0": a0, "F1": f1,
              "F2": f2, "SR": sr, "VREC": 0.0, "VOS": pulse / 2, "NOISE": 0, "VSTEP": pulse, "T_UP": t_up,
              "T_DOWN": t_down, "T_END": t_rest + 10e-9, "EDGE": PULSE["EDGE"], "DT_NS": DT_NS}
    t, v = settle.read_trace(icarus(env, params, "model_pulse"))
    own = abs(float(np.interp(t_rest, t, v) - np.interp(t_end, t, v)))
    return max(0.0, cont - own), own


def paths(rin, readings):
    """RFk and CFk (ohm, F) of each gain's path from model_fbnet's readings at its gset,
    {gain: (rf_ohm, cf_ff)}; each path must read near gain times RIN, or the pins did not
    choose it."""
    out = {}
    for gain in GAINS:
        if gain not in readings:
            raise BenchError(f"model_fbnet: no reading at gset {gain}")
        rf, cf_ff = readings[gain]
        if not (math.isfinite(rf) and abs(rf / (gain * rin) - 1) < 0.1):
            raise BenchError(f"model_fbnet at gset {gain}: Rf/Rin reads {rf / rin:.4g}, not within 10 % of "
                             f"{gain}: the gain pins did not choose path {gain}")
        out[gain] = (rf, lead_zero(rf, cf_ff)[0])
    return out


def wake_fit(t_dm, t_cm, vcm, t_loop, cm_band=wake.DEFAULT_CM_BAND):
    """TWAKE and TCM (s) such that the model wakes as the transistors did: its loop, dead
    for TWAKE, then settles in its own t_loop, so that t_dm = TWAKE + t_loop; its output
    common mode starts at VSS and reaches cm_band of vcm at TCM ln(vcm / cm_band) = t_cm."""
    if not (math.isfinite(vcm) and vcm > cm_band):
        raise BenchError(f"model_wake: VCM {vcm} V leaves the outputs at VSS within the "
                         f"{1e3 * cm_band:g} mV band: no common-mode wake-up to fit")
    if not (math.isfinite(t_cm) and t_cm > 0):
        raise BenchError(f"model_wake: the transistors' common mode reads {t_cm} s from PD's fall, "
                         f"not a time after it: no TCM fits")
    if not (math.isfinite(t_dm) and math.isfinite(t_loop) and t_dm >= t_loop >= 0):
        raise BenchError(f"model_wake: the transistors' differential output settles {t_dm} s after PD's "
                         f"fall, before the model's loop settles from rest ({t_loop} s): no dead time fits")
    return t_dm - t_loop, t_cm / math.log(vcm / cm_band)


def model_wake(env, params, vcm, vhold, name):
    """(t_wake, t_dm, t_cm) in seconds of the model, powered down from time 0 until
    MODEL_FALL with the differential input vhold held, read by benches/wake.py's measure
    over the transistor run's intervals moved to its fall."""
    shift = MODEL_FALL - WAKE_EDGE
    run = {**params, "PD_FROM": 0.0, "PD_UNTIL": MODEL_FALL, "VSTEP": -2 * vhold, "T_UP": 1.0,
           "T_DOWN": 2.0, "T_END": WAKE_WINDOW[1] + shift + 10e-9, "VCM_V": vcm, "CM_COLUMN": 1}
    t, v, cm = settle.read_trace(icarus(env, run, name), columns=3)
    return wake.wake(t, v, cm, MODEL_FALL, tuple(x + shift for x in WAKE_BEFORE),
                     tuple(x + shift for x in WAKE_WINDOW))


def both_steps(t, v, cm=None):
    """Settling of the up-edge and the down-edge of one trace."""
    out = {}
    ends = {"up": (STEP["T_UP"], STEP["T_DOWN"]), "down": (STEP["T_DOWN"], STEP["T_END"])}
    for key, (edge, stop) in ends.items():
        before, window = (edge - BEFORE, edge - 1e-9), (stop - WINDOW, stop - 1e-9)
        out[key] = settle.settle(t, v, edge, before, window)
        if cm is not None:
            out[key + "_cm_mv"] = 1e3 * settle.cm_excursion(t, cm, edge, before, window)
    return out


def report(prefix, result):
    lines = [f"{prefix}t_settle_ns = {1e9 * result.t_settle:.4f}"]
    for key, extremum in (("last_out", result.last_out), ("first_in", result.first_in)):
        if extremum is None:
            lines.append(f"{prefix.rstrip('_')}: no {key.replace('_', ' ')} extremum")
        else:
            lines.append(f"{prefix}{key}_t_ns = {1e9 * extremum.time:.4f}")
            lines.append(f"{prefix}{key}_mv = {1e3 * extremum.d:.5f}")
    return lines


def main():
    env = environment()
    lines = []

    # 1. block runs
    _, ota = ngspice(env, "ota_ac.sp", "ota_ac")
    a0_db, gbw_mhz, p2_mhz = need(ota, "ota_ac", "a0_db", "gbw_mhz", "p2_mhz")
    _, slew = ngspice(env, "model_slew.sp", "model_slew")
    peak, trough, sr_up, sr_down, cont_up, cont_down = need(
        slew, "model_slew", "vod_peak", "vod_trough", "sr_up_vus", "sr_down_vus", "cont_up_mv", "cont_down_mv")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not max(peak, -trough) <= vdd - 0.5:
        raise BenchError(f"model_slew: the outputs came within 0.25 V of a rail (vod {trough:.3f} to {peak:.3f} V "
                         f"at vdd {vdd} V): its slew figures are not the ota's")
    if min(sr_up, sr_down, cont_up, cont_down) <= 0:
        raise BenchError(f"model_slew: a slew rate or continuation is not positive ({sr_up}, {sr_down}, "
                         f"{cont_up}, {cont_down})")
    _, loop = ngspice(env, "loop_dm.sp", "loop_dm")
    ugf_mhz, pm_deg = need(loop, "loop_dm", "ugf_mhz", "pm_deg")
    _, fb = ngspice(env, "model_fbnet.sp", "model_fbnet")
    rin, rf, cf_ff = need(fb, "model_fbnet", "rin_ohm", "rf_ohm", "cf_ff")
    readings = {4: (rf, cf_ff)}
    for gain in GAINS:
        if gain != 4:
            _, at_gain = ngspice(env, "model_fbnet.sp", f"model_fbnet_g{gain}", params={"gset": gain})
            readings[gain] = tuple(need(at_gain, f"model_fbnet at gset {gain}", "rf_ohm", "cf_ff"))
    _, noise = ngspice(env, "noise.sp", "noise")
    vn_100k, vn_1k = need(noise, "noise", "vn_100k_nv", "vn_1k_nv")
    folder, woke = ngspice(env, "model_wake.sp", "model_wake")
    su_min, = need(woke, "model_wake", "su_min")
    if not su_min < vdd / 2:
        raise BenchError(f"model_wake: the start-up's latch node SU stayed at {su_min:.3f} V after PD's fall "
                         f"(vdd {vdd} V): the bias did not start, no wake-up to fit")
    t, v, cm = settle.read_trace(folder / "wake_trace.txt", columns=3)
    trans_wake = wake.wake(t, v, cm, WAKE_EDGE, WAKE_BEFORE, WAKE_WINDOW)

    # 2. the fit
    a0 = 10 ** (a0_db / 20)
    beta = rin / (rin + rf)
    cf, fz = lead_zero(rf, cf_ff)
    gbw, f1, f3 = fit_loop(a0, gbw_mhz * 1e6, p2_mhz * 1e6, beta, ugf_mhz * 1e6, pm_deg, fz)
    kf, cin = lead(rin, rf, f3, cf)
    sr = 1e6 * (sr_up + sr_down) / 2
    fc = flicker_corner(vn_100k, vn_1k)
    vstep = STEP["VSTEP"] * rin / (rin + R_SOURCE)
    vrec = recovery(env, a0, f1, p2_mhz * 1e6, f3, sr, rin, rf, (cont_up + cont_down) / 2e3)
    lines += [f"a0_db = {a0_db:.4f}", f"gbw_ota_mhz = {gbw_mhz:.4f}", f"p2_mhz = {p2_mhz:.4f}",
              f"ugf_mhz = {ugf_mhz:.4f}", f"pm_deg = {pm_deg:.4f}", f"rin_ohm = {rin:.3f}", f"rf_ohm = {rf:.3f}",
              f"cf_ff = {cf_ff:.3f}", f"kf = {kf:.5f}", f"cin_ff = {cin * 1e15:.2f}",
              f"sr_up_vus = {sr_up:.4f}", f"sr_down_vus = {sr_down:.4f}", f"sr_vus = {sr / 1e6:.4f}",
              f"gbw_fit_mhz = {gbw / 1e6:.4f}", f"f1_hz = {f1:.4f}", f"f3_mhz = {f3 / 1e6:.4f}",
              f"cont_transistor_mv = {(cont_up + cont_down) / 2:.4f}", f"cont_model_mv = {1e3 * vrec[1]:.4f}",
              f"vrec_mv = {1e3 * vrec[0]:.4f}", f"en_100k_nv = {vn_100k:.4f}", f"fc_hz = {fc:.1f}"]
    if cf > 0:
        lines.append(f"fz_mhz = {fz / 1e6:.4f}")
    path = paths(rin, readings)
    for gain in GAINS:
        lines += [f"rf{gain}_ohm = {path[gain][0]:.3f}", f"cf{gain}_ff = {1e15 * path[gain][1]:.3f}"]

    # 3. the model, at its step and at half of it
    params = {"RIN": rin, "CIN": cin, "A0": a0, "F1": f1, "F2": p2_mhz * 1e6, "SR": sr, "VREC": vrec[0],
              "VOS": 0.0, "NOISE": 0, **STEP, "VSTEP": vstep}
    for gain in GAINS:
        params[f"RF{gain}"], params[f"CF{gain}"] = path[gain]
    model = {}
    for name, dt in (("model", DT_NS), ("model_half", DT_NS / 2)):
        trace = icarus(env, {**params, "DT_NS": dt}, name)
        t, v = settle.read_trace(trace)
        model[name] = both_steps(t, v)

    # 4. the transistors
    # 11.5 minutes at tt on one idle core; a loaded machine takes up to twice that and more
    folder, step = ngspice(env, "model_step.sp", "model_step", minutes=40)
    m3a, m3b = need(step, "model_step", "m3a_vsd_min", "m3b_vsd_min")
    t, v, cm = settle.read_trace(folder / "step_trace.txt", columns=3)
    trans = both_steps(t, v, cm)

    # 5. the comparison
    worst = None
    for key in ("up", "down"):
        tm, tt = model["model"][key].t_settle, trans[key].t_settle
        th = model["model_half"][key].t_settle
        err = 100 * abs(tm - tt) / tt
        shift = 100 * abs(th - tm) / tm
        if shift > DT_SHIFT_MAX_PCT:
            raise BenchError(f"the model's {key} settling moved {shift:.2f} % at half its step "
                             f"(over {DT_SHIFT_MAX_PCT} %): the step is too coarse")
        lines += [f"{key}_t_model_ns = {1e9 * tm:.4f}", f"{key}_t_model_half_step_ns = {1e9 * th:.4f}",
                  f"{key}_t_transistor_ns = {1e9 * tt:.4f}", f"{key}_settle_err_pct = {err:.4f}",
                  f"{key}_cm_excursion_mv = {trans[key + '_cm_mv']:.4f}"]
        lines += report(f"{key}_model_", model["model"][key]) + report(f"{key}_transistor_", trans[key])
        if worst is None or err > worst[0]:
            worst = (err, tm, tt, key)
    lines += [f"m3_vsd_min_v = {min(m3a, m3b):.5f}",
              f"t_model_ns = {1e9 * worst[1]:.4f}", f"t_transistor_ns = {1e9 * worst[2]:.4f}",
              f"worse direction: {worst[3]}", f"settle_err_pct = {worst[0]:.4f}"]

    # 6. the wake-up: the model's loop settles from rest after a dead time of TWAKE_REF, which gives
    # its own settling; TWAKE and TCM then put its wake-up on the transistors', and a last run reads it
    vcm = vdd / 2
    vhold = WAKE_HOLD / 4 * rin / (rin + R_SOURCE)
    ref = model_wake(env, {**params, "TWAKE": TWAKE_REF, "TCM": 0.0}, vcm, vhold, "model_wake_ref")
    twake, tcm = wake_fit(trans_wake[1], trans_wake[2], vcm, ref[1] - TWAKE_REF)
    woken = model_wake(env, {**params, "TWAKE": twake, "TCM": tcm}, vcm, vhold, "model_wake_fit")
    lines += [f"su_min_v = {su_min:.4f}", f"twake_us = {1e6 * twake:.4f}", f"tcm_us = {1e6 * tcm:.4f}"]
    for who, (t_wake, t_dm, t_cm) in (("transistor", trans_wake), ("model", woken)):
        lines += [f"{who}_wake_dm_us = {1e6 * t_dm:.4f}", f"{who}_wake_cm_us = {1e6 * t_cm:.4f}",
                  f"{who}_wake_us = {1e6 * t_wake:.4f}"]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, settle.MeasurementError) as error:
        print(f"model: ERROR {error}", file=sys.stderr)
        sys.exit(1)
