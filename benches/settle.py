#!/usr/bin/env python3
"""Settling of a differential output step to a band of +-0.1 % of the step, or of its final value.

The trace is time in seconds and the differential output in volts, one row a
sample: ngspice `wrdata FILE v(outp)-v(outn)` (two columns, adaptive steps) or
the model's testbench ("time value" or "time value cm", fixed steps). A trace
may hold several steps; each is measured alone, with its own edge, its own
`before` interval (the level it starts from) and its own `window` (the level it
settles to), and nothing after the end of its window is read.

    v_initial  time mean of v over `before`, which ends at or before the edge
    v_final    time mean of v over `window`, which starts at or after the edge
    step       v_final - v_initial
    tol        band * |step|                     (0.5 mV for a 0.5 V step)
               or, with band_of "final", band * |v_final|: a differential output,
               whose zero is its own (0.1 mV for a gain change from 0.4 to 0.1 V)
    d(t)       v(t) - v_final
    t_settle   t_s - edge, t_s the last moment after the edge with |d| = tol
               on the way in: the last sample with |d| > tol and the next one
               are joined by a straight line and t_s is where it meets the band
    last_out   the last local extremum of d after the edge with |d| > tol
    first_in   the first local extremum of d after t_s (so |d| <= tol)

A local extremum is a turning point of d with a reversal of more than
EXTREMUM_HYSTERESIS * tol on both sides, so that the simulator's own numerical
ripple in a settled trace is not read as ringing; its time and value are the
vertex of the parabola through the turning sample and its two neighbours.
Extrema are sought from the edge to the end of the window; a monotonic approach
has none outside the band, and the result then holds None.
"""
import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple, Optional

import numpy as np

DEFAULT_BAND = 1e-3
BAND_OF = ("step", "final")
TIME_UNITS = {"ns": 1e9, "us": 1e6}
MIN_ROWS = 10
MIN_INTERVAL_SAMPLES = 3
MIN_STEP_V = 1e-6
# a turning point must reverse by more than this share of tol to count
EXTREMUM_HYSTERESIS = 0.01
# interval ends may lie this share of the trace's span beyond its first or last time
END_SLACK = 1e-9


class MeasurementError(Exception):
    pass


class Extremum(NamedTuple):
    time: float  # seconds after the edge
    d: float     # v - v_final, volts


@dataclass(frozen=True)
class Settling:
    v_initial: float
    v_final: float
    step: float
    tol: float
    t_settle: float                 # seconds after the edge
    last_out: Optional[Extremum]    # last local extremum with |d| > tol, or None
    first_in: Optional[Extremum]    # first local extremum after the settle instant, or None


def read_trace(path, columns=2, names=None):
    """Rows of time and value (columns=2), time, value and common mode (columns=3), or time and
    further columns named by names."""
    if not isinstance(columns, int) or columns < 2:
        raise MeasurementError(f"columns must be a whole number of at least 2, got {columns!r}")
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    raw = path.read_bytes()
    try:
        text = raw.decode("ascii")
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: not a text file") from None
    if "\0" in text:
        raise MeasurementError(f"{path}: not a text file")
    if names is None:
        if columns > 3:
            raise MeasurementError(f"{columns} columns need their names")
        names = "time, value" if columns == 2 else "time, value, cm"
    rows, lines = [], []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasurementError(f"{path}:{number}: expected {columns} columns ({names}), got {len(fields)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(item) for item in row):
            raise MeasurementError(f"{path}:{number}: not finite: {line.strip()!r}")
        rows.append(row)
        lines.append(number)
    if len(rows) < MIN_ROWS:
        raise MeasurementError(f"{path}: {len(rows)} rows, at least {MIN_ROWS} needed")
    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0.0):
        row = int(np.argmax(steps <= 0.0)) + 1
        raise MeasurementError(f"{path}:{lines[row]}: time does not increase "
                               f"({data[row - 1, 0]:.9g} s, then {data[row, 0]:.9g} s)")
    return tuple(data[:, column] for column in range(columns))


def _check_trace(t, v, name="v"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasurementError(f"time and {name} must be one-dimensional and of one length, "
                               f"got shapes {t.shape} and {v.shape}")
    if len(t) < MIN_ROWS:
        raise MeasurementError(f"{len(t)} samples, at least {MIN_ROWS} needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError(f"time or {name} not finite")
    if np.any(np.diff(t) <= 0.0):
        raise MeasurementError("time does not increase")
    return t, v


def _interval(t, name, interval):
    """Indices of the samples in a (t0, t1) interval of the trace, checked."""
    try:
        start, end = (float(item) for item in interval)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} must be two times (t0, t1), got {interval!r}") from None
    if not (math.isfinite(start) and math.isfinite(end)) or end <= start:
        raise MeasurementError(f"{name} ({start:.6g}, {end:.6g}) s is not an interval")
    slack = END_SLACK * (t[-1] - t[0])
    if start < t[0] - slack or end > t[-1] + slack:
        raise MeasurementError(f"trace too short for the {name} ({start:.6g}, {end:.6g}) s: "
                               f"the trace spans {t[0]:.6g} to {t[-1]:.6g} s")
    start, end = max(start, t[0]), min(end, t[-1])
    inside = np.flatnonzero((t >= start) & (t <= end))
    if len(inside) < MIN_INTERVAL_SAMPLES:
        raise MeasurementError(f"{name} ({start:.6g}, {end:.6g}) s holds {len(inside)} samples, "
                               f"at least {MIN_INTERVAL_SAMPLES} needed")
    return start, end, inside


def _time_mean(t, v, start, end):
    # trapezoidal mean of the piecewise-linear trace over (start, end): uneven steps weigh by their length
    inside = (t > start) & (t < end)
    times = np.concatenate([[start], t[inside], [end]])
    values = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(end, t, v)]])
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (end - start))


def _turning_points(d, hysteresis):
    """Indices of the turning points of d, each reversed by more than `hysteresis`
    on both sides; the first and last samples are ends, not turning points."""
    points = []
    direction, extreme = 0, 0
    for index in range(1, len(d)):
        if direction == 0:
            if d[index] > d[0] + hysteresis:
                direction, extreme = 1, index
            elif d[index] < d[0] - hysteresis:
                direction, extreme = -1, index
        elif direction * (d[index] - d[extreme]) > 0.0:
            extreme = index
        elif direction * (d[extreme] - d[index]) > hysteresis:
            points.append(extreme)
            direction, extreme = -direction, index
    return points


def _vertex(t, d, index):
    """Time and value of the parabola's vertex through samples index-1, index, index+1."""
    u0, u2 = t[index - 1] - t[index], t[index + 1] - t[index]
    slope0 = (d[index] - d[index - 1]) / -u0
    slope2 = (d[index + 1] - d[index]) / u2
    curvature = (slope2 - slope0) / (u2 - u0)
    if curvature == 0.0:
        return float(t[index]), float(d[index])
    linear = slope0 - curvature * u0
    offset = -linear / (2.0 * curvature)
    if not u0 <= offset <= u2:
        return float(t[index]), float(d[index])
    return float(t[index] + offset), float(d[index] - linear * linear / (4.0 * curvature))


def settle(t, v, edge, before, window, band=DEFAULT_BAND, band_of="step"):
    """Settling of the step at `edge` to +-band of the step or of the final value; see the module's text."""
    t, v = _check_trace(t, v)
    band = float(band)
    if not (math.isfinite(band) and 0.0 < band < 1.0):
        raise MeasurementError(f"band must lie between 0 and 1, got {band:g}")
    if band_of not in BAND_OF:
        raise MeasurementError(f"band_of must be one of {', '.join(BAND_OF)}, got {band_of!r}")
    edge = float(edge)
    if not (math.isfinite(edge) and t[0] <= edge <= t[-1]):
        raise MeasurementError(f"edge at {edge:.6g} s is outside the trace ({t[0]:.6g} to {t[-1]:.6g} s)")

    before_start, before_end, before_at = _interval(t, "before interval", before)
    window_start, window_end, window_at = _interval(t, "window", window)
    if before_end > edge:
        raise MeasurementError(f"before interval ends at {before_end:.6g} s, after the edge at {edge:.6g} s")
    if window_start < edge:
        raise MeasurementError(f"window starts at {window_start:.6g} s, before the edge at {edge:.6g} s")

    v_initial = _time_mean(t, v, before_start, before_end)
    v_final = _time_mean(t, v, window_start, window_end)
    step = v_final - v_initial
    if abs(step) < MIN_STEP_V:
        raise MeasurementError(f"step of {step:.3g} V is smaller than {MIN_STEP_V:g} V: no step at {edge:.6g} s")
    if band_of == "final":
        if abs(v_final) < MIN_STEP_V:
            raise MeasurementError(f"final value of {v_final:.3g} V is smaller than {MIN_STEP_V:g} V: "
                                   f"no band of it")
        tol = band * abs(v_final)
    else:
        tol = band * abs(step)

    for name, level, at in (("window", v_final, window_at), ("before interval", v_initial, before_at)):
        spread = np.abs(v[at] - level)
        worst = int(np.argmax(spread))
        if spread[worst] > tol:
            raise MeasurementError(f"not settled in the {name} ({t[at[0]]:.6g} to {t[at[-1]]:.6g} s): "
                                   f"{1e3 * (v[at[worst]] - level):.4g} mV from its mean at "
                                   f"{t[at[worst]]:.6g} s, band +-{1e3 * tol:.4g} mV")

    # between the before interval and the edge the output must still be at v_initial
    waiting = np.flatnonzero((t > before_end) & (t < edge) & (np.abs(v - v_initial) > tol))
    if len(waiting):
        raise MeasurementError(f"the output leaves its initial level at {t[waiting[0]]:.6g} s, "
                               f"before the edge at {edge:.6g} s: the edge is too late")

    after = np.flatnonzero((t >= edge) & (t <= window_end))
    times, d = t[after], v[after] - v_final
    outside = np.flatnonzero(np.abs(d) > tol)
    if len(outside) == 0:
        raise MeasurementError(f"the trace never leaves the band after the edge at {edge:.6g} s")
    last = int(outside[-1])
    # the window's samples all lie in the band, so a sample in the band follows the last one outside it
    side = math.copysign(tol, d[last])
    fraction = (d[last] - side) / (d[last] - d[last + 1])
    settled_at = times[last] + fraction * (times[last + 1] - times[last])

    extrema = [_vertex(times, d, index) for index in _turning_points(d, EXTREMUM_HYSTERESIS * tol)]
    out = [point for point in extrema if abs(point[1]) > tol]
    later = [point for point in extrema if point[0] > settled_at]
    last_out = Extremum(out[-1][0] - edge, out[-1][1]) if out else None
    first_in = Extremum(later[0][0] - edge, later[0][1]) if later else None

    return Settling(v_initial=v_initial, v_final=v_final, step=step, tol=tol,
                    t_settle=float(settled_at - edge), last_out=last_out, first_in=first_in)


def cm_excursion(t, cm, edge, before, window):
    """Largest |cm - cm's mean over `before`| from the edge to the end of the window, volts."""
    t, cm = _check_trace(t, cm, "cm")
    before_start, before_end, _ = _interval(t, "before interval", before)
    _, window_end, _ = _interval(t, "window", window)
    edge = float(edge)
    if not (math.isfinite(edge) and before_end <= edge <= window_end):
        raise MeasurementError(f"edge at {edge:.6g} s is not between the before interval and the window's end")
    level = _time_mean(t, cm, before_start, before_end)
    after = (t >= edge) & (t <= window_end)
    return float(np.max(np.abs(cm[after] - level)))


def _figure(value):
    return f"{value:.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settling of an output step to +-band of the step")
    parser.add_argument("trace", type=Path, help="rows of time (s) and value (V), and cm (V) with --columns 3")
    parser.add_argument("--edge", type=float, required=True, help="time of the step's input edge, s")
    parser.add_argument("--before", type=float, nargs=2, required=True, metavar=("T0", "T1"),
                        help="interval of the initial level, ending at or before the edge, s")
    parser.add_argument("--window", type=float, nargs=2, required=True, metavar=("T0", "T1"),
                        help="interval of the final level, after the edge, s")
    parser.add_argument("--band", type=float, default=DEFAULT_BAND, help="band as a share of the step or final value (1e-3)")
    parser.add_argument("--band-of", choices=BAND_OF, default="step",
                        help="step: band times the step; final: band times the final value")
    parser.add_argument("--unit", choices=tuple(TIME_UNITS), default="ns", help="unit of the printed times")
    parser.add_argument("--prefix", default="", help="prefix of the figures' names, such as up_")
    parser.add_argument("--columns", type=int, choices=(2, 3), default=2,
                        help="2: time, value; 3: time, value, common mode")
    args = parser.parse_args(argv)
    if not re.fullmatch(r"[A-Za-z0-9_]*", args.prefix):
        parser.error(f"--prefix takes letters, digits and underscores, got {args.prefix!r}")

    try:
        columns = read_trace(args.trace, args.columns)
        result = settle(columns[0], columns[1], args.edge, args.before, args.window, args.band, args.band_of)
        excursion = (cm_excursion(columns[0], columns[2], args.edge, args.before, args.window)
                     if args.columns == 3 else None)
    except MeasurementError as error:
        print(f"settle: ERROR {error}", file=sys.stderr)
        return 1

    prefix, unit = args.prefix, args.unit
    scale = TIME_UNITS[unit]
    label = prefix.rstrip("_") or "settle"
    lines = [f"{prefix}t_settle_{unit} = {_figure(scale * result.t_settle)}",
             f"{prefix}step_v = {_figure(result.step)}",
             f"{prefix}v_final_v = {_figure(result.v_final)}"]
    if result.last_out is None:
        lines.append(f"{label}: no extremum outside the band")
    else:
        lines += [f"{prefix}last_out_t_{unit} = {_figure(scale * result.last_out.time)}",
                  f"{prefix}last_out_mv = {_figure(1e3 * result.last_out.d)}"]
    if result.first_in is None:
        lines.append(f"{label}: no extremum inside the band after settling")
    else:
        lines += [f"{prefix}first_in_t_{unit} = {_figure(scale * result.first_in.time)}",
                  f"{prefix}first_in_mv = {_figure(1e3 * result.first_in.d)}"]
    if excursion is not None:
        lines.append(f"{prefix}cm_excursion_mv = {_figure(1e3 * excursion)}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
