#!/usr/bin/env python3
"""Gain and output common mode at each rise of ready, from the control block's run in the circuit.

The trace is ngspice `wrdata FILE vod vid cm_err ready_lvl` with wr_singlescale: time (s), the
differential output (V), the differential input at the pins (V), the output common mode less VCM
(V) and ready as a share of VDDD, one row a sample.

A rise of ready is a passage from below LOW to above HIGH; its time is where ready crosses MID on
the way up, between samples on a straight line, and a fall likewise on the way down. Every column
is read at that instant on the same line:

    gain        -vod / vid
    gain_err    100 (gain / G - 1) %, G the gain expected at that rise (--gains, in order)
    vocm_err    cm_err, in mV
    settle      100 (gain / gain_end - 1) %, gain_end read LEAD before the next fall of ready,
                or at the trace's end: how far the output still had to go when ready rose

The figures are rN_t_us, rN_gain_err_pct, rN_vocm_err_mv and rN_settle_pct for each rise in
order; ready_rises; ready_gain_err_pct and ready_settle_pct, the signed value of largest
magnitude, and ready_vocm_err_mv, the largest magnitude (the first rise of equal ones).
"""
import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import settle  # noqa: E402
from settle import MeasurementError  # noqa: E402

COLUMNS = ("time", "vod", "vid", "cm_err", "ready")
LOW, MID, HIGH = 0.3, 0.5, 0.7
# read before a fall, so that the next step's pins have not moved the output yet: one clock at 50 MHz
DEFAULT_LEAD = 20e-9
MIN_VID = 1e-6


class Rise(NamedTuple):
    time: float        # s
    gain: float        # -vod/vid at the rise
    gain_err: float    # % of the expected gain
    vocm_err: float    # V
    settle: float      # % of the gain at the end of the step


def read_trace(path):
    """The five columns as arrays: time, vod, vid, cm_err, ready."""
    return settle.read_trace(path, columns=len(COLUMNS), names=", ".join(COLUMNS))


def _crossing(t, ready, start, end, rising):
    """Time where ready crosses MID in the given direction, last between samples start and end."""
    for index in range(end - 1, start - 1, -1):
        a, b = ready[index], ready[index + 1]
        if (a < MID <= b) if rising else (a > MID >= b):
            return float(t[index] + (MID - a) / (b - a) * (t[index + 1] - t[index]))
    raise MeasurementError(f"ready does not cross {MID} between {t[start]:.6g} and {t[end]:.6g} s")


def edges(t, ready):
    """(rises, falls): the times of ready's passages from LOW to HIGH and from HIGH to LOW."""
    rises, falls = [], []
    state, last_low, last_high = None, None, None
    for index, level in enumerate(ready):
        if level < LOW:
            if state == "high":
                falls.append(_crossing(t, ready, last_high, index, rising=False))
            state, last_low = "low", index
        elif level > HIGH:
            if state == "low":
                rises.append(_crossing(t, ready, last_low, index, rising=True))
            state, last_high = "high", index
    return rises, falls


def rises(t, vod, vid, cm, ready, gains, lead=DEFAULT_LEAD):
    """One Rise for each rise of ready, against the expected gains in order."""
    if not gains or any(not (math.isfinite(g) and g > 0.0) for g in gains):
        raise MeasurementError(f"the expected gains must be positive numbers, got {list(gains)}")
    up, down = edges(t, ready)
    if not up:
        raise MeasurementError(f"ready never rises (largest level {np.max(ready):.3g} of VDDD, "
                               f"a rise passes {LOW} then {HIGH})")
    if len(up) != len(gains):
        raise MeasurementError(f"ready rises {len(up)} times, at "
                               f"{', '.join(f'{1e6 * time:.4g}' for time in up)} us; "
                               f"{len(gains)} expected (gains {' '.join(f'{g:g}' for g in gains)})")

    def gain_at(time):
        v_in = float(np.interp(time, t, vid))
        if abs(v_in) < MIN_VID:
            raise MeasurementError(f"the input is {v_in:.3g} V at {time:.6g} s: no gain to read")
        return -float(np.interp(time, t, vod)) / v_in

    result = []
    for time, expected in zip(up, gains):
        later = [fall for fall in down if fall > time]
        end = max(later[0] - lead, time) if later else float(t[-1])
        gain = gain_at(time)
        result.append(Rise(time=time, gain=gain, gain_err=100.0 * (gain / expected - 1.0),
                           vocm_err=float(np.interp(time, t, cm)),
                           settle=100.0 * (gain / gain_at(end) - 1.0)))
    return result


def signed_worst(values):
    """The value of largest magnitude, with its sign; the first of equal magnitudes."""
    return max(values, key=abs)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gain and output common mode at each rise of ready")
    parser.add_argument("trace", type=Path, help="rows of time (s), vod, vid, cm less VCM (V) and ready (share of VDDD)")
    parser.add_argument("--gains", type=float, nargs="+", required=True,
                        help="the gain that each rise of ready should hold, in order")
    parser.add_argument("--lead", type=float, default=DEFAULT_LEAD,
                        help="the end of a step is read this long before the next fall of ready, s (20e-9)")
    args = parser.parse_args(argv)
    try:
        if not (math.isfinite(args.lead) and args.lead >= 0.0):
            raise MeasurementError(f"lead must be zero or positive, got {args.lead:g}")
        found = rises(*read_trace(args.trace), args.gains, args.lead)
    except MeasurementError as error:
        print(f"cosim_ready: ERROR {error}", file=sys.stderr)
        return 1
    lines = []
    for number, rise in enumerate(found, 1):
        lines += [f"r{number}_t_us = {1e6 * rise.time:.6g}",
                  f"r{number}_gain_err_pct = {rise.gain_err:.6g}",
                  f"r{number}_vocm_err_mv = {1e3 * rise.vocm_err:.6g}",
                  f"r{number}_settle_pct = {rise.settle:.6g}"]
    lines += [f"ready_rises = {len(found)}",
              f"ready_gain_err_pct = {signed_worst([rise.gain_err for rise in found]):.6g}",
              f"ready_vocm_err_mv = {max(abs(1e3 * rise.vocm_err) for rise in found):.6g}",
              f"ready_settle_pct = {signed_worst([rise.settle for rise in found]):.6g}"]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
