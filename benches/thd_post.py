#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

sys.path.insert(0, str(Path(__file__).resolve().parent))
import settle  # noqa: E402

POINTS_PER_PERIOD = 1024
HARMONICS = range(2, 11)
MAX_STEP_FRACTION = 0.01
MIN_FUNDAMENTAL_V = 1e-6
MIN_FUNDAMENTAL_SHARE = 0.01


class MeasurementError(Exception):
    pass


def read_wrdata(path):
    # ngspice wrdata of one vector: rows of time and value
    try:
        return settle.read_trace(path, 2)
    except settle.MeasurementError as error:
        raise MeasurementError(str(error)) from None


def spectrum(time, value, freq, periods):
    """Power of each bin of the last whole periods of a record (bin k at k freq/periods).

    The last `periods` periods are resampled onto a uniform grid of
    POINTS_PER_PERIOD points a period by a cubic spline through the simulator's
    own time points, so the FFT covers exactly whole periods and needs no window.
    """
    period = 1.0 / freq
    span = periods * period
    end = time[-1]
    start = end - span
    if start < time[0] - 1e-9 * span:
        raise MeasurementError(f"record is {(end - time[0]) / period:.3g} periods long, "
                               f"{periods} whole periods of {freq:g} Hz needed")

    first = max(int(np.searchsorted(time, start, side="right")) - 2, 0)
    used = slice(first, len(time))
    if len(time[used]) < 4:
        raise MeasurementError("too few time points in the last periods")
    largest = np.max(np.diff(time[used]))
    if largest > MAX_STEP_FRACTION * period:
        raise MeasurementError(f"time step of {largest:.3g} s is coarser than T/{1 / MAX_STEP_FRACTION:g}; "
                               "run the transient with a smaller maxstep")

    count = periods * POINTS_PER_PERIOD
    grid = start + span * np.arange(count) / count
    uniform = CubicSpline(time[used], value[used])(grid)

    power = np.abs(np.fft.rfft(uniform) / count) ** 2
    fundamental = power[periods]
    alternating = np.sum(power[1:])
    amplitude = 2.0 * math.sqrt(fundamental)
    if amplitude < MIN_FUNDAMENTAL_V or fundamental < MIN_FUNDAMENTAL_SHARE * alternating:
        raise MeasurementError(f"no fundamental at {freq:g} Hz (amplitude {amplitude:.3g} V, "
                               f"{100 * fundamental / alternating if alternating > 0 else 0:.3g} % of the signal power)")
    return power


def thd_dbc(time, value, freq, periods):
    """THD of the last whole periods of a record, in dBc, harmonics 2 to 10."""
    power = spectrum(time, value, freq, periods)
    fundamental = power[periods]
    harmonic = sum(power[order * periods] for order in HARMONICS)
    if harmonic <= 0.0:
        raise MeasurementError("harmonic power is exactly zero: not a simulated waveform")
    return 10.0 * math.log10(harmonic / fundamental)


def main(argv=None):
    parser = argparse.ArgumentParser(description="THD of the last whole periods of an ngspice wrdata record")
    parser.add_argument("--freq", type=float, required=True, help="fundamental frequency, Hz")
    parser.add_argument("--periods", type=int, required=True, help="whole periods at the end of the record to use")
    parser.add_argument("--file", type=Path, help="wrdata file (default $SIGNOFF_DIR/thd_out.txt)")
    args = parser.parse_args(argv)

    if not math.isfinite(args.freq) or args.freq <= 0.0:
        parser.error(f"--freq must be a positive frequency, got {args.freq:g}")
    if args.periods < 1:
        parser.error(f"--periods must be at least 1, got {args.periods}")
    path = args.file
    if path is None:
        run_folder = os.environ.get("SIGNOFF_DIR")
        if not run_folder:
            parser.error("SIGNOFF_DIR is not set; give --file")
        path = Path(run_folder) / "thd_out.txt"

    try:
        time, value = read_wrdata(path)
        result = thd_dbc(time, value, args.freq, args.periods)
    except MeasurementError as error:
        print(f"thd_post: error: {error}", file=sys.stderr)
        return 1
    print(f"thd_dbc = {result:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
