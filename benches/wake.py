#!/usr/bin/env python3
"""Wake-up time of each power-down cycle in one trace, and the worst of them.

The trace is ngspice `wrdata FILE vod cm_err` with wr_singlescale: time (s), the
differential output (V) and the output common mode less VCM (V), one row a sample.
Each cycle has its own edge (PD falling), its own `before` interval (in power-down)
and its own window (the last stretch awake before the next power-down):

    t_dm    settle.settle with band_of "final": from the edge to the differential
            output within band * |v_final| of its mean over the window, for good
    t_cm    from the edge to the common mode within cm_band of VCM, for good: the
            last sample outside the band and the next one are joined by a straight
            line, as t_dm is; 0 if it never leaves the band after the edge
    t_wake  max(t_dm, t_cm)

The common mode must lie within cm_band over the whole window, and so must the
differential output within its band (settle.py checks that), or the cycle has not
woken and there is no figure. The figures are cN_t_wake_us, cN_t_dm_us and
cN_t_cm_us for the cycles in the order given, t_wake_us the largest t_wake and
worst_cycle its number.
"""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import settle  # noqa: E402
from settle import MeasurementError  # noqa: E402

DEFAULT_BAND = 1e-3
DEFAULT_CM_BAND = 0.025


def cm_settle(t, cm, edge, window, cm_band):
    """Seconds from the edge until |cm| stays within cm_band to the window's end."""
    t = np.asarray(t, dtype=float)
    cm = np.asarray(cm, dtype=float)
    if not (math.isfinite(cm_band) and cm_band > 0.0):
        raise MeasurementError(f"cm band must be positive, got {cm_band:g}")
    _, window_end, window_at = settle._interval(t, "window", window)
    worst = int(np.argmax(np.abs(cm[window_at])))
    if abs(cm[window_at][worst]) > cm_band:
        raise MeasurementError(f"common mode not settled in the window: {1e3 * cm[window_at][worst]:.4g} mV "
                               f"from VCM at {t[window_at][worst]:.6g} s, band +-{1e3 * cm_band:.4g} mV")
    after = np.flatnonzero((t >= edge) & (t <= window_end))
    outside = after[np.abs(cm[after]) > cm_band]
    if len(outside) == 0:
        return 0.0
    last = int(outside[-1])
    side = math.copysign(cm_band, cm[last])
    fraction = (cm[last] - side) / (cm[last] - cm[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - edge)


def wake(t, vod, cm, edge, before, window, band=DEFAULT_BAND, cm_band=DEFAULT_CM_BAND):
    """(t_wake, t_dm, t_cm) in seconds for one cycle."""
    t, vod = settle._check_trace(t, vod, "vod")
    _, cm = settle._check_trace(t, cm, "cm")
    t_dm = settle.settle(t, vod, edge, before, window, band, "final").t_settle
    t_cm = cm_settle(t, cm, edge, window, cm_band)
    return max(t_dm, t_cm), t_dm, t_cm


def worst(results):
    """Index of the largest t_wake; the first of equal ones."""
    if not results:
        raise MeasurementError("no cycles")
    return max(range(len(results)), key=lambda k: (results[k][0], -k))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wake-up time of each power-down cycle, and the worst")
    parser.add_argument("trace", type=Path, help="rows of time (s), vod (V) and cm less VCM (V)")
    parser.add_argument("--cycle", type=float, nargs=5, action="append", required=True,
                        metavar=("EDGE", "B0", "B1", "W0", "W1"),
                        help="PD's falling edge, the before interval in power-down and the window awake, s")
    parser.add_argument("--band", type=float, default=DEFAULT_BAND, help="share of the final vod (1e-3)")
    parser.add_argument("--cm-band", type=float, default=DEFAULT_CM_BAND, help="common-mode band, V (0.025)")
    args = parser.parse_args(argv)
    try:
        t, vod, cm = settle.read_trace(args.trace, 3)
        edges = [cycle[0] for cycle in args.cycle]
        if any(b <= a for a, b in zip(edges, edges[1:])):
            raise MeasurementError("the cycles' edges must rise in the order given")
        results = [wake(t, vod, cm, edge, (b0, b1), (w0, w1), args.band, args.cm_band)
                   for edge, b0, b1, w0, w1 in args.cycle]
        index = worst(results)
    except MeasurementError as error:
        print(f"wake: ERROR {error}", file=sys.stderr)
        return 1
    lines = []
    for number, (t_wake, t_dm, t_cm) in enumerate(results, 1):
        lines += [f"c{number}_t_wake_us = {1e6 * t_wake:.6g}",
                  f"c{number}_t_dm_us = {1e6 * t_dm:.6g}",
                  f"c{number}_t_cm_us = {1e6 * t_cm:.6g}"]
    lines += [f"t_wake_us = {1e6 * results[index][0]:.6g}", f"worst_cycle = {index + 1}"]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
