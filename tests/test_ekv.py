import contextlib
import io
import math
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "ekv"))

import fit  # noqa: E402
import sweep  # noqa: E402

VG = np.arange(0.0, 1.8001, 0.01)


def synthetic(kappa, vt0, i_s, temp):
    ut = sweep.thermal_voltage(temp)
    return VG.copy(), fit.ekv_current(VG, kappa, vt0, i_s, ut), ut


def write_wrdata(path, gate, current):
    # the row format of ngspice wrdata
    path.write_text("".join(f"{x: .8e} {y: .8e} \n" for x, y in zip(gate, current)))


def run_cli(*arguments):
    # the command line in this process; SystemExit is argparse refusing the arguments
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        try:
            code = fit.main(list(arguments))
        except SystemExit as exit:
            code = exit.code
    return SimpleNamespace(returncode=code, stdout=stdout.getvalue(), stderr=stderr.getvalue())


def run_script(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "ekv" / "fit.py"), *arguments],
                          capture_output=True, text=True, cwd=ROOT)


# model

def test_thermal_voltage():
    assert sweep.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)
    assert sweep.thermal_voltage(-40) == pytest.approx(0.020092, rel=1e-4)


def test_weak_inversion_asymptote():
    ut = sweep.thermal_voltage(27)
    current = fit.ekv_current(0.2, 0.7, 0.6, 1e-6, ut)
    assert current == pytest.approx(1e-6 * math.exp(0.7 * (0.2 - 0.6) / ut), rel=1e-3)


def test_strong_inversion_asymptote():
    ut = sweep.thermal_voltage(27)
    kappa, vt0, i_s = 0.7, 0.6, 1e-6
    current = fit.ekv_current(1.8, kappa, vt0, i_s, ut)
    square_law = i_s * (kappa * (1.8 - vt0) / (2 * ut)) ** 2
    assert current == pytest.approx(square_law, rel=1e-6)


def test_at_threshold_current_is_log2_squared():
    ut = sweep.thermal_voltage(27)
    assert fit.ekv_current(0.6, 0.7, 0.6, 1e-6, ut) == pytest.approx(1e-6 * math.log(2) ** 2, rel=1e-12)


def test_reverse_current_cancels_at_zero_vds():
    ut = sweep.thermal_voltage(27)
    assert fit.ekv_current(1.0, 0.7, 0.6, 1e-6, ut, vs=0.1, vd=0.1) == pytest.approx(0.0, abs=1e-18)
    assert fit.ekv_current(1.0, 0.7, 0.6, 1e-6, ut, vs=0.0, vd=0.05) > 0


# fit of known curves

@pytest.mark.parametrize("kappa, vt0, i_s, temp", [
    (0.68, 0.61, 4.9e-6, 27.0),
    (0.74, 0.47, 3.6e-6, 85.0),
    (0.52, 1.10, 2.6e-6, -40.0),
])
def test_synthetic_curve_fits_back(kappa, vt0, i_s, temp):
    gate, current, ut = synthetic(kappa, vt0, i_s, temp)
    result = fit.fit(gate, current, ut)
    assert result.kappa == pytest.approx(kappa, rel=0.02)
    assert result.vt0 == pytest.approx(vt0, rel=0.02)
    assert result.i_s == pytest.approx(i_s, rel=0.02)
    assert result.rms < 1e-3


def test_fit_of_noisy_curve():
    gate, current, ut = synthetic(0.68, 0.61, 4.9e-6, 27.0)
    noise = np.random.default_rng(7).normal(0.0, 0.003, gate.size)
    result = fit.fit(gate, current * np.exp(noise), ut)
    assert result.kappa == pytest.approx(0.68, rel=0.02)
    assert result.i_s == pytest.approx(4.9e-6, rel=0.02)
    assert 0.001 < result.rms < 0.005


def test_wrong_temperature_moves_the_fit():
    gate, current, _ = synthetic(0.68, 0.61, 4.9e-6, 27.0)
    result = fit.fit(gate, current, sweep.thermal_voltage(-40.0))
    assert abs(result.kappa / 0.68 - 1) > 0.1


# sweeps that must fail

def test_weak_inversion_only_fails():
    gate, current, ut = synthetic(0.68, 0.61, 4.9e-6, 27.0)
    weak = current < 0.05 * 4.9e-6
    with pytest.raises(ValueError, match="one region only.*no points above Is"):
        fit.fit(gate[weak], current[weak], ut)


def test_strong_inversion_only_fails():
    gate, current, ut = synthetic(0.68, 0.61, 4.9e-6, 27.0)
    strong = current > 5 * 4.9e-6
    with pytest.raises(ValueError, match="one region only.*no weak-inversion points"):
        fit.fit(gate[strong], current[strong], ut)


def test_too_few_points_fails():
    gate, current, ut = synthetic(0.68, 0.61, 4.9e-6, 27.0)
    with pytest.raises(ValueError, match="too short"):
        fit.fit(gate[40:100:5], current[40:100:5], ut)


@pytest.mark.parametrize("value, message", [
    (np.nan, "NaN"),
    (0.0, "not positive"),
    (-1e-9, "not positive"),
])
def test_bad_current_fails(value, message):
    gate, current, ut = synthetic(0.68, 0.61, 4.9e-6, 27.0)
    current[60] = value
    with pytest.raises(ValueError, match=message):
        fit.fit(gate, current, ut)


def test_non_monotonic_gate_fails():
    gate, current, ut = synthetic(0.68, 0.61, 4.9e-6, 27.0)
    gate[[70, 71]] = gate[[71, 70]]
    with pytest.raises(ValueError, match="monotonic"):
        fit.fit(gate, current, ut)


def test_mismatched_lengths_fail():
    gate, current, ut = synthetic(0.68, 0.61, 4.9e-6, 27.0)
    with pytest.raises(ValueError, match="one length"):
        fit.fit(gate, current[:-1], ut)


# sweep files and the command line

def test_sweep_file_round_trip(tmp_path):
    gate, current, _ = synthetic(0.68, 0.61, 4.9e-6, 27.0)
    path = tmp_path / "sweep.txt"
    write_wrdata(path, gate, current)
    result = fit.fit_file(path, 27.0)
    assert result.i_s == pytest.approx(4.9e-6, rel=0.02)


def test_cli_fits_a_sweep_file(tmp_path):
    gate, current, _ = synthetic(0.52, 1.10, 2.6e-6, -40.0)
    path = tmp_path / "sweep.txt"
    write_wrdata(path, gate, current)
    done = run_script("--sweep", str(path), "--temp", "-40")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["kappa"]) == pytest.approx(0.52, rel=0.02)
    assert float(figures["is_ua"]) == pytest.approx(2.6, rel=0.02)
    assert float(figures["is_square_ua"]) == pytest.approx(2.6 / 5, rel=0.02)


def test_cli_missing_file_fails(tmp_path):
    done = run_script("--sweep", str(tmp_path / "absent.txt"), "--temp", "27")
    assert done.returncode == 2
    assert "no such sweep file" in done.stderr
    assert "kappa" not in done.stdout


def test_cli_garbled_file_fails():
    done = run_cli("--sweep", str(CASES / "ekv_garbled_sweep.txt"), "--temp", "27")
    assert done.returncode == 2
    assert "not a number" in done.stderr
    assert "kappa" not in done.stdout


def test_cli_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n")
    done = run_cli("--sweep", str(path), "--temp", "27")
    assert done.returncode == 2
    assert "empty" in done.stderr


def test_cli_truncated_sweep_fails(tmp_path):
    gate, current, _ = synthetic(0.68, 0.61, 4.9e-6, 27.0)
    path = tmp_path / "weak.txt"
    weak = current < 0.05 * 4.9e-6
    write_wrdata(path, gate[weak], current[weak])
    done = run_cli("--sweep", str(path), "--temp", "27")
    assert done.returncode == 2
    assert "one region only" in done.stderr
    assert "kappa" not in done.stdout


def test_cli_sweep_needs_temperature(tmp_path):
    done = run_cli("--sweep", str(tmp_path / "absent.txt"))
    assert done.returncode == 2
    assert "--temp" in done.stderr


# decks

@pytest.mark.parametrize("corner", sweep.CORNERS, ids=lambda corner: corner.name)
def test_deck_sets_corner(corner):
    text = sweep.deck(sweep.DEVICES[0], corner, "out.txt")
    assert f"sky130.lib.spice {corner.process}\n" in text
    assert f".temp {corner.temp:g}\n" in text
    assert f"vd d 0 dc {corner.vdd}\n" in text
    assert "set num_threads=1" in text
    assert "ad='int((nf+1)/2) * W/nf * 0.29'" in text


def test_pfet_deck_is_mirrored():
    text = sweep.deck(sweep.DEVICES[2], sweep.CORNERS[0], "out.txt")
    assert "vg 0 g dc 0" in text
    assert "vd 0 d dc 1.8" in text
    assert "wrdata out.txt -i(vs)" in text


def test_pfet_shoulder_sweep_fits_main_channel():
    # ngspice sweep made by tests/cases/ekv_pfet_01v8_ss_cold.cir; its subthreshold
    # shoulder once pulled the window onto a kappa 0.91, Is 0.38 uA fit
    result = fit.fit_file(CASES / "ekv_pfet_01v8_ss_cold.txt", -40.0)
    assert 0.45 < result.kappa < 0.55
    assert 1.10 < result.vt0 < 1.25
    assert 2e-6 < result.i_s < 3.2e-6
    assert result.rms < 0.05
