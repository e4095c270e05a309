#!/usr/bin/env python3
"""The datasheet's curves of wealdamp, drawn from one sign-off run.

    python3 doc/plots/plots.py RUN_DIR OUT_DIR [--corner C] [--corners A,B,...]

RUN_DIR is a run's spec folder (build/signoff/wealdamp/spec after `signoff run
signoff/wealdamp.toml`), one folder a bench and corner, RUN_DIR/BENCH/CORNER/.
OUT_DIR (doc/plots) receives five PNGs of 800 x 500 px:

  loop_gain.png    loop_dm and loop_cm (benches/loop_break.inc, loop_gain.txt):
                   magnitude and phase of both loop gains at the corner whose
                   smaller phase margin of the two (pm_deg in run.log) is least
  closed_loop.png  cl_ac (cl_gain.txt): the closed-loop gain at every corner
  noise.png        noise at ss_hot (noise_density.txt): the input-referred
                   density, with the largest parts at 100 kHz from post.log
  thd.png          thd at ss_cold (thd_out.txt): the output spectrum over the
                   whole periods that benches/thd_post.py reads, THD from post.log
  step.png         model at --corner (default tt): the 0.5 V up-step at 0.5 us of
                   the transistors (model_step/step_trace.txt) and of the model
                   (model/trace.txt), and their error about the final value
                   against the +-0.1 % band, as benches/model.py measures them

--corners names the corners of closed_loop.png and of the loop-gain choice; the
default is the [[corner]] list of signoff/wealdamp.limits.toml.

Every input is read and checked before anything is drawn. Each curve must agree
with the figure its bench printed (phase margin, bandwidth, noise at 1 and 100
kHz, THD), so that a curve from another run is caught. A missing or garbled file
prints one line "plots: ERROR ..." on stderr and exits 1, and no PNG is written.
"""
import argparse
import importlib.util
import io
import math
import os
import re
import sys
import tomllib
import warnings
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))


class PlotError(Exception):
    pass


try:
    import numpy as np
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib.figure import Figure
    from matplotlib.ticker import FuncFormatter
    import settle
    import thd_post
except ImportError as error:
    print(f"plots: ERROR cannot import {error.name}: {error}", file=sys.stderr)
    sys.exit(1)

WIDTH_IN, HEIGHT_IN, DPI = 8.0, 5.0, 100      # 800 x 500 px
NOISE_CORNER = "ss_hot"     # the noise row's worst corner
THD_CORNER = "ss_cold"      # the THD row's only corner
MIN_CURVE_ROWS = 5
PM_TOLERANCE_DEG = 0.5      # curve's phase margin against the printed pm_deg
BW_TOLERANCE = 0.01         # curve's -3 dB point against the printed bw_mhz
NOISE_TOLERANCE = 0.01      # curve at 1 and 100 kHz against vn_1k_nv and vn_100k_nv
THD_TOLERANCE_DB = 0.01     # spectrum's THD against post.log's two decimals
STEP_V = (0.4, 0.6)         # the step's size must be the 0.5 V step's
HARMONIC_FLOOR_DBC = -200.0


# ---------------------------------------------------------------- reading

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing file {path}")
    try:
        text = path.read_bytes().decode("ascii")
    except UnicodeDecodeError:
        raise PlotError(f"{path}: not a text file") from None
    if "\0" in text:
        raise PlotError(f"{path}: not a text file")
    return text


def read_wrdata(path, count):
    """Frequency and `count` real vectors of an ngspice wrdata file: "x y" pairs for each
    vector, or with wr_singlescale one x column, then the vectors."""
    text = read_text(path)
    widths = [(number, len(line.split())) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    for number, width in widths:
        if width != widths[0][1]:
            raise PlotError(f"{path}:{number}: {width} columns, line {widths[0][0]} has {widths[0][1]}")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")   # numpy warns on an empty file; that is refused below
            data = np.loadtxt(io.StringIO(text), ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {str(error).splitlines()[0]}") from None
    if data.size == 0:
        raise PlotError(f"{path}: empty file")
    columns = data.shape[1]
    if columns == 2 * count and all(np.array_equal(data[:, 0], data[:, 2 * k]) for k in range(count)):
        x, ys = data[:, 0], [data[:, 2 * k + 1] for k in range(count)]
    elif columns == count + 1:
        x, ys = data[:, 0], [data[:, k + 1] for k in range(count)]
    else:
        raise PlotError(f"{path}: {columns} columns, not {count} vector(s) written by wrdata")
    if len(x) < MIN_CURVE_ROWS:
        raise PlotError(f"{path}: {len(x)} rows, at least {MIN_CURVE_ROWS} needed")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: a value is not finite")
    if x[0] <= 0 or np.any(np.diff(x) <= 0):
        raise PlotError(f"{path}: frequency is not positive and rising")
    return x, ys


def figure(path, name):
    """The number of a bench's printed line "name = number" (ngspice's print, a post script)."""
    text = read_text(path)
    values = set()
    for line in text.splitlines():
        match = re.match(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                value = float(match.group(1))
            except ValueError:
                raise PlotError(f"{path}: {name} is not a number: {line.strip()!r}") from None
            if not math.isfinite(value):
                raise PlotError(f"{path}: {name} is not finite: {line.strip()!r}")
            values.add(value)
    if not values:
        raise PlotError(f"{path}: no line '{name} = ...'")
    if len(values) > 1:
        raise PlotError(f"{path}: {len(values)} different values of {name}")
    return values.pop()


def noise_parts(path):
    """The post script's list: "noise part N at 100 kHz: NAME" and "noise_partN_pct = X"."""
    text = read_text(path)
    names, shares = {}, {}
    for line in text.splitlines():
        if not line.strip():
            continue
        named = re.match(r"^noise part (\d+) at 100 kHz: (\S+)\s*$", line)
        share = re.match(r"^noise_part(\d+)_pct = (\S+)\s*$", line)
        if named:
            names[int(named.group(1))] = named.group(2)
        elif share:
            try:
                shares[int(share.group(1))] = float(share.group(2))
            except ValueError:
                raise PlotError(f"{path}: not a number: {line.strip()!r}") from None
        else:
            raise PlotError(f"{path}: unparsed line {line.strip()!r}")
    if not names:
        raise PlotError(f"{path}: no noise parts at 100 kHz")
    numbers = list(range(1, len(names) + 1))
    if sorted(names) != numbers or sorted(shares) != numbers:
        raise PlotError(f"{path}: parts {sorted(names)} and shares {sorted(shares)} are not both 1 to {len(names)}")
    parts = [(names[n], shares[n]) for n in numbers]
    for name, pct in parts:
        if not 0.0 <= pct <= 100.0:
            raise PlotError(f"{path}: share of {name} is {pct} %")
    return parts


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path}: {error}") from None


def limits_corners():
    path = ROOT / "signoff" / "wealdamp.limits.toml"
    config = read_toml(path)
    try:
        corners = [corner["name"] for corner in config["corner"]]
    except (KeyError, TypeError) as error:
        raise PlotError(f"{path}: no [[corner]] names ({error})") from None
    if not corners:
        raise PlotError(f"{path}: no corners")
    return corners


def thd_settings():
    """--freq and --periods of the thd bench's post line in signoff/wealdamp.toml."""
    path = ROOT / "signoff" / "wealdamp.toml"
    config = read_toml(path)
    posts = [bench.get("post", "") for bench in config.get("bench", []) if bench.get("name") == "thd"]
    if len(posts) != 1:
        raise PlotError(f"{path}: {len(posts)} benches named thd, not one")
    freq = re.search(r"--freq\s+(\S+)", posts[0])
    periods = re.search(r"--periods\s+(\d+)", posts[0])
    if not (freq and periods):
        raise PlotError(f"{path}: the thd post line gives no --freq or --periods: {posts[0]!r}")
    return float(freq.group(1)), int(periods.group(1))


def step_settings():
    """The step's times and benches/model.py's intervals, from that file itself."""
    path = BENCHES / "model.py"
    spec = importlib.util.spec_from_file_location("model_bench", path)
    try:
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        return module.STEP["T_UP"], module.STEP["T_DOWN"], module.BEFORE, module.WINDOW
    except Exception as error:  # a broken bench script must stop the plots, with its reason
        raise PlotError(f"{path}: cannot read STEP, BEFORE and WINDOW ({type(error).__name__}: {error})") from None


def within(path, error):
    """A reader's message, led by the file's path once."""
    message = str(error)
    return message if str(path) in message else f"{path}: {message}"


# ---------------------------------------------------------------- measuring

def first_crossing(x, y, level, falling_only=False):
    """x where y first crosses level, linear between points (ngspice's meas 'when')."""
    for k in range(len(y) - 1):
        a, b = y[k] - level, y[k + 1] - level
        if (a > 0 >= b) or (not falling_only and a < 0 <= b):
            return x[k] + (x[k + 1] - x[k]) * a / (a - b)
    return None


def loop_corner(run_dir, corners):
    """Phase margins of both loops at every corner, and the corner of the least."""
    margins = {}
    for corner in corners:
        margins[corner] = {loop: figure(run_dir / f"loop_{loop}" / corner / "run.log", "pm_deg")
                           for loop in ("dm", "cm")}
    worst = min(corners, key=lambda c: min(margins[c].values()))
    return worst, margins


def loop_curves(run_dir, corner, margins):
    curves = {}
    for loop in ("dm", "cm"):
        path = run_dir / f"loop_{loop}" / corner / "loop_gain.txt"
        freq, (tdb, tph) = read_wrdata(path, 2)
        ugf = first_crossing(freq, tdb, 0.0)
        if ugf is None:
            raise PlotError(f"{path}: the loop gain does not cross 0 dB")
        pm = 180.0 + float(np.interp(ugf, freq, tph))
        if abs(pm - margins[loop]) > PM_TOLERANCE_DEG:
            raise PlotError(f"{path}: its phase margin is {pm:.2f} deg, its run.log says {margins[loop]:.2f}")
        curves[loop] = (freq, tdb, tph, ugf, pm)
    return curves


def cl_curve(run_dir, corner):
    path = run_dir / "cl_ac" / corner / "cl_gain.txt"
    freq, (gdb,) = read_wrdata(path, 1)
    bw_mhz = figure(run_dir / "cl_ac" / corner / "run.log", "bw_mhz")
    if not freq[0] <= 10e3 <= freq[-1]:
        raise PlotError(f"{path}: no 10 kHz point for the passband gain")
    gain = float(np.interp(math.log10(10e3), np.log10(freq), gdb))
    bw = first_crossing(freq, gdb, gain - 3.0, falling_only=True)
    if bw is None or abs(bw / 1e6 / bw_mhz - 1) > BW_TOLERANCE:
        found = "none" if bw is None else f"{bw / 1e6:.3f} MHz"
        raise PlotError(f"{path}: its -3 dB point is {found}, its run.log says {bw_mhz:.3f} MHz")
    return freq, gdb, bw_mhz


def noise_curve(run_dir):
    folder = run_dir / "noise" / NOISE_CORNER
    path = folder / "noise_density.txt"
    freq, (vn,) = read_wrdata(path, 1)
    if np.any(vn <= 0):
        raise PlotError(f"{path}: a density is not positive")
    printed = {}
    for name, at in (("vn_1k_nv", 1e3), ("vn_100k_nv", 100e3)):
        printed[at] = figure(folder / "run.log", name)
        if not freq[0] <= at <= freq[-1]:
            raise PlotError(f"{path}: no point at {at:g} Hz")
        curve = 10 ** float(np.interp(math.log10(at), np.log10(freq), np.log10(vn)))
        if abs(curve / printed[at] - 1) > NOISE_TOLERANCE:
            raise PlotError(f"{path}: {curve:.3f} nV/rtHz at {at:g} Hz, its run.log says {printed[at]:.3f}")
    return freq, vn, printed, noise_parts(folder / "post.log")


def thd_spectrum(run_dir):
    """The spectrum of the last whole periods, resampled as benches/thd_post.py does."""
    folder = run_dir / "thd" / THD_CORNER
    freq, periods = thd_settings()
    path = folder / "thd_out.txt"
    if not path.is_file():
        raise PlotError(f"missing file {path}")
    try:
        time, value = thd_post.read_wrdata(path)
        thd_own = thd_post.thd_dbc(time, value, freq, periods)
        power = thd_post.spectrum(time, value, freq, periods)
    except thd_post.MeasurementError as error:
        raise PlotError(within(path, error)) from None
    thd_log = figure(folder / "post.log", "thd_dbc")
    if abs(thd_own - thd_log) > THD_TOLERANCE_DB:
        raise PlotError(f"{path}: THD of the record is {thd_own:.3f} dBc, post.log says {thd_log:.2f}")
    fundamental = power[periods]
    bins = np.arange(len(power)) * freq / periods
    with np.errstate(divide="ignore"):
        dbc = np.maximum(10 * np.log10(power / fundamental), HARMONIC_FLOOR_DBC)
    amplitude = 2 * math.sqrt(fundamental)
    return bins, dbc, freq, periods, thd_log, amplitude


def step_traces(run_dir, corner):
    t_up, t_down, before, window = step_settings()
    folder = run_dir / "model" / corner
    traces = {}
    for name, path, columns in (("transistors", folder / "model_step" / "step_trace.txt", 3),
                                ("model", folder / "model" / "trace.txt", 2)):
        try:
            columns_read = settle.read_trace(path, columns=columns)
            t, v = columns_read[0], columns_read[1]
            result = settle.settle(t, v, t_up, (t_up - before, t_up - 1e-9), (t_down - window, t_down - 1e-9))
        except settle.MeasurementError as error:
            raise PlotError(within(path, error)) from None
        # wealdamp inverts: the up-edge at the pins is a step of -0.5 V at the outputs
        if not STEP_V[0] <= abs(result.step) <= STEP_V[1]:
            raise PlotError(f"{path}: the up-step is {result.step:.4f} V, not the 0.5 V step")
        traces[name] = (t, v, result)
    return t_up, t_down, traces


# ---------------------------------------------------------------- drawing

def new_figure(title, source, rows=1, ratios=None):
    fig = Figure(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    axes = fig.subplots(rows, 1, sharex=True, squeeze=False,
                        gridspec_kw={"height_ratios": ratios} if ratios else None)[:, 0]
    fig.suptitle(title, fontsize=10)
    fig.text(0.99, 0.01, f"generated by doc/plots/plots.py from {source}", ha="right", va="bottom",
             fontsize=7, color="0.35")
    fig.subplots_adjust(left=0.1, right=0.97, top=0.91, bottom=0.12, hspace=0.12)
    for ax in axes:
        ax.grid(True, which="both", linewidth=0.4, alpha=0.5)
        ax.tick_params(which="both", labelsize=8)
    return fig, axes


def png(fig):
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI, metadata={"Software": None})
    return buffer.getvalue()


def draw_loop(corner, curves, source):
    fig, (mag, phase) = new_figure(f"Loop gain at {corner}, the corner of least phase margin", source, rows=2)
    colours = {"dm": "tab:blue", "cm": "tab:orange"}
    labels = {"dm": "differential", "cm": "common mode"}
    for loop, (freq, tdb, tph, ugf, pm) in curves.items():
        label = f"{labels[loop]}: unity at {ugf / 1e6:.2f} MHz, PM {pm:.1f} deg"
        mag.semilogx(freq, tdb, color=colours[loop], linewidth=1.2, label=label)
        phase.semilogx(freq, tph, color=colours[loop], linewidth=1.2)
        mag.plot([ugf], [0.0], "o", color=colours[loop], markersize=4)
        phase.plot([ugf], [pm - 180.0], "o", color=colours[loop], markersize=4)
    mag.axhline(0.0, color="0.3", linewidth=0.8)
    phase.axhline(-180.0, color="0.3", linewidth=0.8)
    mag.set_ylabel("|T|, dB", fontsize=9)
    phase.set_ylabel("phase of T, deg", fontsize=9)
    phase.set_xlabel("frequency, Hz", fontsize=9)
    mag.legend(fontsize=8, loc="lower left")
    return png(fig)


def draw_closed_loop(curves, source):
    fig, (ax,) = new_figure(f"Closed-loop gain at every corner ({', '.join(curves)})", source)
    low = 0.0
    for corner, (freq, gdb, bw_mhz) in curves.items():
        ax.semilogx(freq, gdb, linewidth=1.2, label=f"{corner}: -3 dB at {bw_mhz:.2f} MHz")
        low = min(low, float(np.min(gdb)))
    top = max(float(np.max(gdb)) for _, gdb, _ in curves.values())
    ax.set_ylim(max(low, top - 60.0), top + 5.0)
    ax.set_xlabel("frequency, Hz", fontsize=9)
    ax.set_ylabel("(OUTP - OUTN) / (INP - INN), dB", fontsize=9)
    ax.legend(fontsize=8, loc="lower left")
    return png(fig)


def draw_noise(freq, vn, printed, parts, source):
    fig, (ax,) = new_figure(f"Input-referred noise at {NOISE_CORNER}: {printed[100e3]:.2f} nV/rtHz at "
                            f"100 kHz, {printed[1e3]:.1f} nV/rtHz at 1 kHz", source)
    ax.loglog(freq, vn, color="tab:blue", linewidth=1.2)
    # plain numbers, the minor ticks labelled at 2, 3 and 5 of each decade
    ax.yaxis.set_major_formatter(FuncFormatter(lambda y, _: f"{y:g}"))
    ax.yaxis.set_minor_formatter(FuncFormatter(
        lambda y, _: f"{y:g}" if round(y / 10 ** math.floor(math.log10(y) + 1e-9)) in (2, 3, 5) else ""))
    ax.plot([1e3, 100e3], [printed[1e3], printed[100e3]], "o", color="tab:red", markersize=4,
            label="the bench's printed figures")
    ax.set_xlabel("frequency, Hz", fontsize=9)
    ax.set_ylabel("noise density at the pins, nV/rtHz", fontsize=9)
    ax.legend(fontsize=8, loc="upper right")
    lines = ["largest parts at 100 kHz (share of the output noise power):"]
    lines += [f"{k}. {name}  {pct:.2f} %" for k, (name, pct) in enumerate(parts, 1)]
    ax.text(0.02, 0.04, "\n".join(lines), transform=ax.transAxes, fontsize=7.5, va="bottom", ha="left",
            family="monospace", bbox={"boxstyle": "round", "facecolor": "white", "alpha": 0.85, "edgecolor": "0.6"})
    return png(fig)


def draw_thd(bins, dbc, freq, periods, thd, amplitude, source):
    last = max(thd_post.HARMONICS) + 0.5
    shown = (bins > 0) & (bins <= last * freq)
    floor = max(HARMONIC_FLOOR_DBC, float(np.min(dbc[shown])) - 10.0)
    fig, (ax,) = new_figure(f"Output spectrum at {THD_CORNER}, {2 * amplitude:.2f} Vpp differential at "
                            f"{freq / 1e3:g} kHz: THD {thd:.2f} dBc", source)
    ax.vlines(bins[shown] / 1e3, floor, dbc[shown], color="tab:blue", linewidth=1.0)
    orders = np.array(list(thd_post.HARMONICS))
    levels = dbc[orders * periods]
    ax.plot(orders * freq / 1e3, levels, "v", color="tab:red", markersize=5,
            label=f"harmonics 2 to {orders[-1]} (floor of the plot {floor:.0f} dBc)")
    for order, level in zip(orders, levels):
        ax.annotate(f"H{order}", (order * freq / 1e3, level), textcoords="offset points", xytext=(0, 6),
                    ha="center", fontsize=7)
    ax.set_xlim(0, last * freq / 1e3)
    ax.set_ylim(floor, 10.0)
    ax.set_xlabel(f"frequency, kHz (bins of {freq / periods / 1e3:g} kHz, {periods} whole periods)", fontsize=9)
    ax.set_ylabel("power, dBc", fontsize=9)
    ax.legend(fontsize=8, loc="upper right")
    return png(fig)


def draw_step(corner, t_up, t_down, traces, source):
    times = {name: 1e9 * result.t_settle for name, (_, _, result) in traces.items()}
    fig, (top, err) = new_figure(f"0.5 V differential step at {corner}: settles to 0.1 % in "
                                 f"{times['transistors']:.0f} ns (transistors), {times['model']:.0f} ns (model)",
                                 source, rows=2, ratios=[1, 1])
    colours = {"transistors": "tab:blue", "model": "tab:orange"}
    end_ns = min(1e9 * (t_down - t_up), max(500.0, 3.0 * max(times.values())))
    for name, (t, v, result) in traces.items():
        span = (t >= t_up - 50e-9) & (t <= t_up + end_ns * 1e-9)
        x = 1e9 * (t[span] - t_up)
        top.plot(x, v[span], color=colours[name], linewidth=1.2, label=f"{name}: {result.step:.4f} V step")
        err.plot(x, 1e3 * (v[span] - result.v_final), color=colours[name], linewidth=1.2)
        err.axvline(1e9 * result.t_settle, color=colours[name], linestyle="--", linewidth=0.9)
    tol_mv = 1e3 * max(result.tol for _, _, result in traces.values())
    err.axhspan(-tol_mv, tol_mv, color="tab:green", alpha=0.15, label=f"+-0.1 % of the step (+-{tol_mv:.2f} mV)")
    err.set_ylim(-2.0, 2.0)
    err.set_xlim(-50.0, end_ns)
    top.set_ylabel("OUTP - OUTN, V", fontsize=9)
    err.set_ylabel("error about final value, mV", fontsize=9)
    err.set_xlabel(f"time after the up-edge at {1e6 * t_up:g} us, ns (dashed: settled)", fontsize=9)
    top.legend(fontsize=8, loc="center right")
    err.legend(fontsize=8, loc="upper right")
    return png(fig)


# ---------------------------------------------------------------- the command

def shown_path(path):
    path = path.resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="The datasheet's plots of wealdamp from a sign-off run's spec folder")
    parser.add_argument("run_dir", type=Path, help="the run's spec folder, e.g. build/signoff/wealdamp/spec")
    parser.add_argument("out_dir", type=Path, help="where the PNGs go, e.g. doc/plots")
    parser.add_argument("--corner", default="tt", help="corner of step.png (default tt)")
    parser.add_argument("--corners", help="comma-separated corners of closed_loop.png and the loop-gain choice "
                                          "(default: the corners of signoff/wealdamp.limits.toml)")
    args = parser.parse_args(argv)
    try:
        run_dir = args.run_dir
        if not run_dir.is_dir():
            raise PlotError(f"missing run folder {run_dir}")
        corners = [c for c in args.corners.split(",") if c] if args.corners is not None else limits_corners()
        if not corners:
            raise PlotError("--corners names no corner")
        source = shown_path(run_dir)

        # every input first
        worst, margins = loop_corner(run_dir, corners)
        loops = loop_curves(run_dir, worst, margins[worst])
        closed = {corner: cl_curve(run_dir, corner) for corner in corners}
        noise = noise_curve(run_dir)
        spectrum = thd_spectrum(run_dir)
        t_up, t_down, steps = step_traces(run_dir, args.corner)

        pictures = {
            "loop_gain.png": draw_loop(worst, loops, source),
            "closed_loop.png": draw_closed_loop(closed, source),
            "noise.png": draw_noise(*noise, source),
            "thd.png": draw_thd(*spectrum, source),
            "step.png": draw_step(args.corner, t_up, t_down, steps, source),
        }
    except PlotError as error:
        print(f"plots: ERROR {' '.join(str(error).split())}", file=sys.stderr)
        return 1

    out_dir = args.out_dir
    try:
        out_dir.mkdir(parents=True, exist_ok=True)
        staged = {}
        for name, data in pictures.items():
            staged[name] = out_dir / f".{name}.part"
            staged[name].write_bytes(data)
        for name, part in staged.items():
            os.replace(part, out_dir / name)
    except OSError as error:
        for part in out_dir.glob(".*.png.part"):
            part.unlink(missing_ok=True)
        print(f"plots: ERROR cannot write to {out_dir}: {error.strerror}", file=sys.stderr)
        return 1

    least = min(margins[worst], key=margins[worst].get)
    print(f"plots: loop_gain.png at {worst}, least phase margin {margins[worst][least]:.2f} deg ({least})")
    print(f"plots: closed_loop.png at {', '.join(corners)}")
    print(f"plots: noise.png at {NOISE_CORNER}, {noise[2][100e3]:.2f} nV/rtHz at 100 kHz")
    print(f"plots: thd.png at {THD_CORNER}, THD {spectrum[4]:.2f} dBc")
    print(f"plots: step.png at {args.corner}, settled in {1e9 * steps['transistors'][2].t_settle:.1f} ns "
          f"(transistors) and {1e9 * steps['model'][2].t_settle:.1f} ns (model)")
    for name in pictures:
        print(f"plots: wrote {out_dir / name} ({len(pictures[name])} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
