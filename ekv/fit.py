#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import least_squares
from scipy.special import expit

import sweep

PARAMS_FILE = Path(__file__).resolve().parent / "params.md"

# fit window in inversion coefficient I/Is: weak inversion through a few times Is
IC_LOW = 0.01
IC_HIGH = 4.0
IC_WEAK = 0.1

MIN_POINTS = 20
MIN_REGION_POINTS = 3
KAPPA_BOUNDS = (0.3, 1.0)
ANCHOR_STEP = np.log(10.0) / 10.0
ANCHOR_TOLERANCE = np.log(1.3)
MAX_ITERATIONS = 20


class EkvFit(NamedTuple):
    kappa: float
    vt0: float
    i_s: float
    rms: float


def log_softplus(x):
    # log(log(1 + e^x)), exact to double precision far into weak inversion
    x = np.asarray(x, dtype=float)
    deep = x < -30.0
    safe = np.where(deep, 0.0, x)
    return np.where(deep, x, np.log(np.logaddexp(0.0, safe)))


def ekv_current(vg, kappa, vt0, i_s, ut, vs=0.0, vd=None):
    # I = IF - IR; vd None is saturation (IR = 0)
    vg = np.asarray(vg, dtype=float)
    forward = i_s * np.exp(2.0 * log_softplus((kappa * (vg - vt0) - vs) / (2.0 * ut)))
    if vd is None:
        return forward
    reverse = i_s * np.exp(2.0 * log_softplus((kappa * (vg - vt0) - vd) / (2.0 * ut)))
    return forward - reverse


def log_forward(vg, kappa, vt0, log_is, ut):
    return log_is + 2.0 * log_softplus(kappa * (vg - vt0) / (2.0 * ut))


def check_sweep(vg, current, ut):
    if vg.ndim != 1 or vg.shape != current.shape:
        raise ValueError(f"VG and I must be 1-D arrays of one length, got shapes {vg.shape} and {current.shape}")
    if not np.isfinite(ut) or not 0.005 < ut < 0.05:
        raise ValueError(f"UT = {ut} V is not a thermal voltage (expected 5 to 50 mV)")
    if len(vg) < MIN_POINTS:
        raise ValueError(f"sweep too short: {len(vg)} points, at least {MIN_POINTS} needed")
    if not np.all(np.isfinite(vg)) or not np.all(np.isfinite(current)):
        raise ValueError("sweep holds NaN or infinite values")
    if np.any(current <= 0.0):
        bad = int(np.argmax(current <= 0.0))
        raise ValueError(f"current not positive at VG = {vg[bad]:.4g} V (I = {current[bad]:.3g} A); "
                         "give the magnitude of the channel current in the mirrored form")
    if np.any(np.diff(vg) <= 0.0):
        bad = int(np.argmax(np.diff(vg) <= 0.0))
        raise ValueError(f"VG does not increase monotonically at point {bad + 1} (VG = {vg[bad + 1]:.4g} V)")


def select_window(current, log_is):
    coefficient = current / np.exp(log_is)
    return (coefficient >= IC_LOW) & (coefficient <= IC_HIGH)


def fit_window(vg, log_current, ut, window, start):
    gate = vg[window]

    def residual(p):
        return log_forward(gate, p[0], p[1], p[2], ut) - log_current[window]

    def jacobian(p):
        # d ln I / dx = 2 sigmoid(x) / softplus(x), which tends to 2 in weak inversion
        x = p[0] * (gate - p[1]) / (2.0 * ut)
        safe = np.where(x < -30.0, 0.0, x)
        ratio = np.where(x < -30.0, 1.0, expit(safe) / np.logaddexp(0.0, safe))
        return np.column_stack([ratio * (gate - p[1]) / ut, -ratio * p[0] / ut, np.ones_like(gate)])

    lower = [KAPPA_BOUNDS[0], vg[0] - 2.0, -80.0]
    upper = [KAPPA_BOUNDS[1], vg[-1] + 2.0, 0.0]
    start = np.clip(start, lower, upper)
    return least_squares(residual, start, jac=jacobian, bounds=(lower, upper), x_scale=[0.1, 0.1, 1.0]).x


def straightness(x, y):
    line = np.polyfit(x, y, 1)
    return np.sum((y - np.polyval(line, x)) ** 2) / np.sum((y - y.mean()) ** 2)


def region_missing(vg, current):
    # weak inversion makes ln I straight in VG, strong inversion makes sqrt I straight
    if straightness(vg, np.log(current)) < straightness(vg, np.sqrt(current)):
        return "ln I is straight in VG (weak inversion only), no points above Is"
    return "sqrt I is straight in VG (strong inversion only), no weak-inversion points"


def fit(vg, current, ut):
    """Fit kappa, VT0 and Is of the simple EKV model to a saturated ID(VG) sweep at VS = 0.

    Voltages are bulk referred and the current is positive (a pfet in its mirrored
    form). The fit is on ln I over the points with IC_LOW <= I/Is <= IC_HIGH. The
    window is anchored at trial values of Is a tenth of a decade apart; the anchor
    whose fit returns its own Is best seeds a reselection that stops when the window
    holds still. rms is the rms of ln(I_model / I) over the final window.
    """
    vg = np.asarray(vg, dtype=float)
    current = np.asarray(current, dtype=float)
    ut = float(ut)
    check_sweep(vg, current, ut)
    log_current = np.log(current)

    best = None
    for log_anchor in np.arange(log_current.min(), log_current.max(), ANCHOR_STEP):
        window = select_window(current, log_anchor)
        if window.sum() < 2 * MIN_REGION_POINTS:
            continue
        nearest = np.flatnonzero(window)[np.argmin(np.abs(log_current[window] - log_anchor))]
        parameters = fit_window(vg, log_current, ut, window, [0.7, vg[nearest], log_anchor])
        mismatch = abs(parameters[2] - log_anchor)
        if mismatch < ANCHOR_TOLERANCE and (best is None or mismatch < best[0]):
            best = (mismatch, parameters)
    if best is None:
        raise ValueError("sweep covers one region only: no self-consistent fit window, "
                         + region_missing(vg, current))

    parameters = best[1]
    window = select_window(current, parameters[2])
    for _ in range(MAX_ITERATIONS):
        parameters = fit_window(vg, log_current, ut, window, parameters)
        reselected = select_window(current, parameters[2])
        if np.array_equal(reselected, window):
            break
        window = reselected

    kappa, vt0, log_is = parameters
    coefficient = current / np.exp(log_is)
    weak = int(np.sum(window & (coefficient <= IC_WEAK)))
    above = int(np.sum(window & (coefficient >= 1.0)))
    if weak < MIN_REGION_POINTS:
        raise ValueError(f"sweep covers one region only: {weak} weak-inversion points "
                         f"({IC_LOW:g} <= I/Is <= {IC_WEAK:g}), at least {MIN_REGION_POINTS} needed")
    if above < MIN_REGION_POINTS:
        raise ValueError(f"sweep covers one region only: {above} points above Is "
                         f"(1 <= I/Is <= {IC_HIGH:g}), at least {MIN_REGION_POINTS} needed")
    if np.isclose(kappa, KAPPA_BOUNDS[0]) or np.isclose(kappa, KAPPA_BOUNDS[1]):
        raise ValueError(f"fit ended on the kappa bound ({kappa:.3f}): sweep does not determine the model")

    error = log_forward(vg[window], kappa, vt0, log_is, ut) - log_current[window]
    return EkvFit(float(kappa), float(vt0), float(np.exp(log_is)), float(np.sqrt(np.mean(error ** 2))))


def params_table(results):
    lines = [
        "Generated by ekv/fit.py from ngspice sweeps; do not edit.",
        "",
        "# EKV parameters",
        "",
        f"Simple EKV fits of single devices, W/L {sweep.DEVICES[0].width:g}/{sweep.DEVICES[0].length:g} "
        f"(nf = 1), with the combined model library of the kit at each corner's process and temperature.",
        f"The drain is at the corner's VDD, the source and bulk at 0 V, and VG is swept from 0 to "
        f"{sweep.VG_STOP:g} V in {sweep.VG_STEP * 1e3:g} mV steps.",
        "The pfet is fitted in its mirrored form (VG is VBG, I is the source current).",
        f"The fit is on ln I over {IC_LOW:g} <= I/Is <= {IC_HIGH:g}, and the error is the rms of "
        "ln(I_model / I) there.",
        "In weak inversion the pfet_01v8 model conducts through a second, lower-threshold path, seen as a",
        "shoulder in ln I some 200 to 400 mV below VT0, so the simple model fits it worst and its fit holds",
        "only above IC 0.01.",
        "",
        "| device | corner | kappa | VT0 (V) | Is, swept size (uA) | Is per square (uA) | rms fit error (%) |",
        "|---|---|---|---|---|---|---|",
    ]
    for (device, corner), result in results.items():
        lines.append(f"| {sweep.short_name(device)} | {corner.name} | {result.kappa:.3f} | {result.vt0:.3f} "
                     f"| {result.i_s * 1e6:.3f} | {result.i_s / device.squares * 1e6:.3f} | {result.rms * 100:.2f} |")
    return "\n".join(lines) + "\n"


def fit_file(path, temp):
    gate, current = sweep.read_sweep(path)
    return fit(gate, current, sweep.thermal_voltage(temp))


def main(argv=None):
    parser = argparse.ArgumentParser(description="simple EKV fit (kappa, VT0, Is) of the wealdamp devices")
    parser.add_argument("--sweep", type=Path, help="fit one wrdata sweep file (VG, I) instead of running the corners")
    parser.add_argument("--temp", type=float, help="temperature of the sweep file, C")
    parser.add_argument("--squares", type=float, default=sweep.DEVICES[0].squares,
                        help="W/L of the swept device, for Is per square (default %(default)g)")
    parser.add_argument("--build", type=Path, default=sweep.DEFAULT_BUILD, help="folder for the ngspice runs")
    parser.add_argument("--out", type=Path, default=PARAMS_FILE, help="table to write (default ekv/params.md)")
    args = parser.parse_args(argv)

    if args.sweep is not None:
        if args.temp is None:
            parser.error("--sweep needs --temp")
        try:
            result = fit_file(args.sweep, args.temp)
        except (OSError, UnicodeDecodeError, ValueError) as error:
            print(f"fit: error: {error}", file=sys.stderr)
            return 2
        print(f"kappa = {result.kappa:.4f}")
        print(f"vt0_v = {result.vt0:.4f}")
        print(f"is_ua = {result.i_s * 1e6:.4f}")
        print(f"is_square_ua = {result.i_s / args.squares * 1e6:.4f}")
        print(f"rms_pct = {result.rms * 100:.2f}")
        return 0

    try:
        files = sweep.run_all(args.build)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"fit: error: {error}", file=sys.stderr)
        return 1
    results = {}
    for (device, corner), path in files.items():
        try:
            results[(device, corner)] = fit_file(path, corner.temp)
        except ValueError as error:
            print(f"fit: error: {sweep.sweep_name(device, corner)}: {error}", file=sys.stderr)
            return 1
    table = params_table(results)
    args.out.write_text(table)
    print(table, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
