"""benches/model.py: the loop fit, the 1/f corner, the paths, the wake-up fit, the figure reader
and its errors."""
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from bench_stub import stub_text  # noqa: E402


def loop(f, a0, gbw, f2, f3, beta, fz=math.inf):
    s = 1j * f
    return beta * a0 * (1 + s / fz) / ((1 + s / (gbw / a0)) * (1 + s / f2) * (1 + s / f3))


def crossing(a0, gbw, f2, f3, beta, fz=math.inf):
    """Unity crossing and phase margin of the loop, by bisection on |T|."""
    lo, hi = 1e3, 1e10
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(loop(mid, a0, gbw, f2, f3, beta, fz)) > 1 else (lo, mid)
    phase = math.degrees(cmath.phase(loop(lo, a0, gbw, f2, f3, beta, fz)))
    return lo, 180 + (phase if phase < 0 else phase - 360)


def three_pole_fit(a0, gbw, f2, beta, ugf, pm_deg):
    """The fit without the lead's zero, as benches/model.py had it before Cf."""
    for _ in range(50):
        f1 = gbw / a0
        rest = 180.0 - pm_deg - math.degrees(math.atan(ugf / f1) + math.atan(ugf / f2))
        f3 = ugf / math.tan(math.radians(rest))
        mag = beta * a0 / math.sqrt((1 + (ugf / f1) ** 2) * (1 + (ugf / f2) ** 2) * (1 + (ugf / f3) ** 2))
        if abs(mag - 1) < 1e-9:
            return gbw, f1, f3
        gbw /= mag
    raise AssertionError("no convergence")


@pytest.mark.parametrize("gbw, f3", [(46.7e6, 27.1e6), (35.2e6, 24.2e6), (62e6, 40e6)])
def test_fit_finds_the_gbw_and_pole_of_a_known_loop(gbw, f3):
    a0, f2, beta = 6.5e5, 81.3e6, 0.2
    ugf, pm = crossing(a0, gbw, f2, f3, beta)
    fitted_gbw, f1, fitted_f3 = model.fit_loop(a0, 50e6, f2, beta, ugf, pm)
    assert fitted_gbw == pytest.approx(gbw, rel=1e-4)
    assert fitted_f3 == pytest.approx(f3, rel=1e-4)
    assert f1 == pytest.approx(fitted_gbw / a0, rel=1e-9)


@pytest.mark.parametrize("gbw, f3, fz", [(45.5e6, 14.1e6, 19.3e6), (45.5e6, 19.3e6, 14.1e6), (60e6, 30e6, 25e6)])
def test_fit_with_the_lead_finds_the_gbw_and_pole_of_a_known_loop(gbw, f3, fz):
    a0, f2, beta = 6.5e5, 81.3e6, 0.2
    ugf, pm = crossing(a0, gbw, f2, f3, beta, fz)
    fitted_gbw, f1, fitted_f3 = model.fit_loop(a0, 50e6, f2, beta, ugf, pm, fz)
    assert fitted_gbw == pytest.approx(gbw, rel=1e-4)
    assert fitted_f3 == pytest.approx(f3, rel=1e-4)
    assert f1 == pytest.approx(fitted_gbw / a0, rel=1e-9)
    # the same loop read without its zero puts the third pole far off, or finds none
    try:
        f3_without_zero = model.fit_loop(a0, 50e6, f2, beta, ugf, pm)[2]
    except model.BenchError:
        f3_without_zero = math.inf
    assert f3_without_zero > 1.5 * f3


@pytest.mark.parametrize("ugf, pm", [(8.4767e6, 76.7919), (10.6e6, 64.0), (6.1e6, 81.5)])
def test_fit_without_a_lead_is_the_three_pole_fit_to_the_bit(ugf, pm):
    a0, f2, beta = 10 ** (116.2738 / 20), 81.1257e6, 0.2
    expected = three_pole_fit(a0, 50.7e6, f2, beta, ugf, pm)
    assert model.fit_loop(a0, 50.7e6, f2, beta, ugf, pm) == expected
    assert model.fit_loop(a0, 50.7e6, f2, beta, ugf, pm, math.inf) == expected


def test_fit_fails_when_the_lead_leaves_more_phase_than_any_third_pole_takes():
    # 60 degrees of margin at 8.5 MHz with a zero at 1 MHz: the third pole would need 107 degrees
    with pytest.raises(model.BenchError, match="is more than A0, GBW, p2 and the lead's zero"):
        model.fit_loop(6.5e5, 50e6, 81e6, 0.2, 8.5e6, 60.0, 1e6)


@pytest.mark.parametrize("fz", [0.0, -19e6, float("nan")])
def test_fit_refuses_a_zero_at_or_below_0_hz(fz):
    with pytest.raises(model.BenchError, match="above 0 Hz"):
        model.fit_loop(6.5e5, 50e6, 81e6, 0.2, 8.5e6, 70.0, fz)


@pytest.mark.parametrize("cin, cf", [(2.5e-12, 0.5e-12), (0.5e-12, 2.5e-12), (2.0e-12, 0.0)])
def test_lead_gives_kf_and_cin_of_a_known_node(cin, cf):
    rin, rf = 4e3, 16e3
    f3 = 1 / (2 * math.pi * 3.2e3 * (cin + cf))
    kf, fitted_cin = model.lead(rin, rf, f3, cf)
    assert kf == pytest.approx(cf / (cin + cf), rel=1e-12, abs=1e-15)
    assert fitted_cin == pytest.approx(cin, rel=1e-12)


@pytest.mark.parametrize("cf", [3.0e-12, 3.5e-12])
def test_lead_refuses_a_pole_that_leaves_no_cin(cf):
    f3 = 1 / (2 * math.pi * 3.2e3 * 3.0e-12)
    with pytest.raises(model.BenchError, match="no Cin fits"):
        model.lead(4e3, 16e3, f3, cf)


def test_lead_zero_is_one_over_2_pi_rf_cf():
    cf, fz = model.lead_zero(16e3, 500.0)
    assert cf == pytest.approx(0.5e-12, rel=1e-12)
    assert fz == pytest.approx(1 / (2 * math.pi * 16e3 * 0.5e-12), rel=1e-12)
    assert model.lead_zero(16e3, 0.0) == (0.0, math.inf)


@pytest.mark.parametrize("cf_ff", [-1.0, float("nan"), float("inf")])
def test_lead_zero_refuses_a_reading_that_is_no_capacitance(cf_ff):
    with pytest.raises(model.BenchError, match="not a capacitance"):
        model.lead_zero(16e3, cf_ff)


class TestFbnetReading:
    """benches/model_fbnet.sp on tests/cases/stub_model_fbnet.spice, through model.ngspice."""

    def run(self, tmp_path, **stub):
        header = tmp_path / "header.spice"
        header.write_text(".param vdd=1.8\n.option num_threads=1\n")
        netlist = tmp_path / "cells.spice"
        netlist.write_text(stub_text("stub_model_fbnet.spice", **stub))
        env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}
        return model.ngspice(env, "model_fbnet.sp", "model_fbnet", minutes=2)[1]

    @pytest.mark.parametrize("cfp, cfn", [(0.4e-12, 0.6e-12), (0.6e-12, 0.4e-12)])
    def test_cf_is_the_mean_of_both_sides(self, tmp_path, cfp, cfn):
        figures = self.run(tmp_path, stub_cfp=cfp, stub_cfn=cfn)
        assert figures["cf_ff"] == pytest.approx(500.0, rel=1e-5)
        assert figures["rin_ohm"] == pytest.approx(4e3, rel=1e-6)
        assert figures["rf_ohm"] == pytest.approx(16e3, rel=1e-6)

    def test_shunt_capacitance_does_not_read_as_cf(self, tmp_path):
        figures = self.run(tmp_path, stub_cfp=0.2e-12, stub_cfn=0.2e-12, stub_cshunt=20e-12)
        assert figures["cf_ff"] == pytest.approx(200.0, rel=1e-5)

    def test_no_lead_reads_zero(self, tmp_path):
        figures = self.run(tmp_path, stub_cfp=1e-30, stub_cfn=1e-30)
        assert abs(figures["cf_ff"]) < 1e-6

    def test_a_series_gate_reads_as_the_path_s_own_lead(self, tmp_path):
        # ron 5 % of the units: the path's admittance 1/(ron + ru/(1 + j w ru cf)) at 1 MHz
        ru, ron, cf, w = 16e3, 800.0, 0.5e-12, 2 * math.pi * 1e6
        y = 1 / (ron + ru / (1 + 1j * w * ru * cf))
        figures = self.run(tmp_path, stub_ron=ron, stub_cfp=cf, stub_cfn=cf)
        assert figures["cf_ff"] == pytest.approx(1e15 * y.imag / w, rel=1e-5)
        assert figures["cf_ff"] == pytest.approx(500.0 * (16 / 16.8) ** 2, rel=2e-3)
        assert figures["rf_ohm"] == pytest.approx(16.8e3, rel=1e-6)

    @pytest.mark.parametrize("gset", [1, 2, 8])
    def test_each_gset_reads_its_own_path(self, tmp_path, gset):
        # the stub's Rf is gset units of 4 kohm and its lead 2 pF / gset: the .param reaches the deck
        header = tmp_path / "header.spice"
        header.write_text(".param vdd=1.8\n.option num_threads=1\n")
        netlist = tmp_path / "cells.spice"
        netlist.write_text(stub_text("model_fbnet_gset_stub.spice"))
        env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}
        figures = model.ngspice(env, "model_fbnet.sp", f"g{gset}", minutes=2, params={"gset": gset})[1]
        assert figures["rf_ohm"] == pytest.approx(4e3 * gset, rel=1e-6)
        assert figures["cf_ff"] == pytest.approx(2000.0 / gset, rel=1e-5)
        assert figures["rin_ohm"] == pytest.approx(4e3, rel=1e-6)

    def test_a_deck_without_cf_fails_the_bench(self, tmp_path):
        figures = {"rin_ohm": 4e3, "rf_ohm": 16e3}
        with pytest.raises(model.BenchError, match="model_fbnet: no figure cf_ff"):
            model.need(figures, "model_fbnet", "rin_ohm", "rf_ohm", "cf_ff")


def test_fit_fails_when_the_phase_leaves_no_third_pole():
    # two poles alone already take more phase than the loop shows
    with pytest.raises(model.BenchError, match="no room for a third pole"):
        model.fit_loop(6.5e5, 50e6, 10e6, 0.2, 9e6, 80.0)


@pytest.mark.parametrize("fc", [1e3, 13.7e3, 40e3])
def test_flicker_corner_of_a_known_spectrum(fc):
    white = 15.0
    density = lambda f: white * math.sqrt(1 + fc / f)
    assert model.flicker_corner(density(1e5), density(1e3)) == pytest.approx(fc, rel=1e-9)


@pytest.mark.parametrize("vn_100k, vn_1k", [(20.0, 20.0), (20.0, 10.0), (1.0, 50.0)])
def test_flicker_corner_refuses_a_spectrum_without_one(vn_100k, vn_1k):
    with pytest.raises(model.BenchError):
        model.flicker_corner(vn_100k, vn_1k)


def test_figures_are_read_with_and_without_a_measure_position():
    lines = ["a0_db               =  1.162738e+02", "m3a_vsd_min =  1.63e-01 at=  6.28e-07",
             "Reference value :  0.00000e+00", "xdut.xfb.fp1    0.93", "pm_deg = 6.5e+01 deg"]
    found = {m.group(1): float(m.group(2)) for m in map(model.FIGURE.match, lines) if m}
    assert found == {"a0_db": 116.2738, "m3a_vsd_min": 0.163}


def test_need_names_each_missing_or_unfinished_figure():
    with pytest.raises(model.BenchError, match="no figure b, c"):
        model.need({"a": 1.0, "c": float("nan")}, "bench", "a", "b", "c")
    assert model.need({"a": 1.0, "b": 2.0}, "bench", "b", "a") == [2.0, 1.0]


def test_decks_get_the_corner_and_absolute_includes(tmp_path):
    env = {"SIGNOFF_HEADER": "/h/header.spice", "SIGNOFF_NETLIST": "/n/cells.spice"}
    text = model.deck_text(env, "model_step.sp").splitlines()
    assert text[0].startswith("wealdamp model_step")
    assert text[1:3] == [".include /h/header.spice", ".include /n/cells.spice"]
    assert f".include {ROOT / 'spice' / 'wealdamp.spice'}" in text
    assert f".include {ROOT / 'benches' / 'step.inc'}" in text


def test_a_missing_deck_is_an_error():
    with pytest.raises(model.BenchError, match="no deck"):
        model.deck_text({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}, "no_such_deck.sp")


def test_both_steps_reads_each_edge_with_its_own_windows():
    # first-order steps, tau 20 ns up and 30 ns down: ln(1000) tau each
    t = np.arange(0, model.STEP["T_END"], 0.05e-9)
    up, down = model.STEP["T_UP"], model.STEP["T_DOWN"]
    v = np.where(t < up, 0.25, -0.25 + 0.5 * np.exp(-(t - up) / 20e-9))
    v = np.where(t < down, v, 0.25 - 0.5 * np.exp(-(t - down) / 30e-9))
    result = model.both_steps(t, v, cm=np.where((t > up) & (t < up + 50e-9), 0.04, 0.0))
    assert result["up"].t_settle == pytest.approx(math.log(1000) * 20e-9, rel=5e-3)
    assert result["down"].t_settle == pytest.approx(math.log(1000) * 30e-9, rel=5e-3)
    assert result["up_cm_mv"] == pytest.approx(40.0)
    assert result["down_cm_mv"] == pytest.approx(0.0)


def test_the_bench_outside_signoff_exits_with_an_error():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], capture_output=True,
                         text=True, env=env, cwd=ROOT)
    assert run.returncode == 1
    assert run.stdout == ""
    assert run.stderr.startswith("model: ERROR SIGNOFF_DIR is not set")


def test_a_missing_header_is_an_error(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "none.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "none.spice"), SIGNOFF_CORNER="tt",
               SPICE_USERINIT_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], capture_output=True,
                         text=True, env=env, cwd=ROOT)
    assert run.returncode == 1
    assert "model: ERROR SIGNOFF_HEADER: no such file" in run.stderr


def test_step_and_pulse_timing_come_from_the_decks():
    assert model.STEP == pytest.approx({"VSTEP": 0.125, "T_UP": 0.5e-6, "T_DOWN": 2e-6, "T_END": 3.5e-6,
                                        "EDGE": 1e-9})
    assert model.PULSE == pytest.approx({"VSTEP": 0.125, "T_UP": 0.2e-6, "HOLD": 150e-9, "EDGE": 1e-9,
                                         "REST": 449e-9})


def test_deck_params_reads_si_suffixes_and_skips_expressions(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "x.sp").write_text("title\n.param a=2u b=150n c=0.125 d={vdd/2} e=3meg f=4m\nr1 a b 1k\n")
    monkeypatch.setattr(model, "ROOT", tmp_path)
    assert model.deck_params("x.sp") == pytest.approx({"a": 2e-6, "b": 150e-9, "c": 0.125, "e": 3e6, "f": 4e-3})


def test_params_go_before_the_deck_s_end():
    env = {"SIGNOFF_HEADER": "/h/header.spice", "SIGNOFF_NETLIST": "/n/cells.spice"}
    text = model.deck_text(env, "model_fbnet.sp", {"gset": 8}).splitlines()
    assert text[-2:] == [".param gset=8", ".end"]
    assert f".include {ROOT / 'benches' / 'pins.inc'}" in text[:text.index(".param gset=8")]


def test_params_need_an_end_line(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "x.sp").write_text("title\nr1 a 0 1k\n")
    monkeypatch.setattr(model, "ROOT", tmp_path)
    with pytest.raises(model.BenchError, match="x.sp: no .end line to set gset"):
        model.deck_text({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}, "x.sp", {"gset": 1})


# ---------------------------------------------------------------- the paths and the wake-up

READINGS = {1: (4.1e3, 2400.0), 2: (8.2e3, 1200.0), 4: (16.4e3, 600.0), 8: (32.8e3, 250.0)}


def test_paths_give_each_gain_its_resistance_and_lead():
    found = model.paths(4.1e3, READINGS)
    assert set(found) == {1, 2, 4, 8}
    for gain, (rf, cf_ff) in READINGS.items():
        assert found[gain][0] == rf
        assert found[gain][1] == pytest.approx(cf_ff * 1e-15, rel=1e-12)


@pytest.mark.parametrize("gain, reading", [(1, (8.2e3, 1200.0)),    # gain 1 reads the gain-2 path
                                           (8, (16.4e3, 250.0)),    # half the path
                                           (2, (4.1e3, 1200.0)),    # every gset read the gain-1 path
                                           (4, (float("nan"), 600.0))])
def test_paths_refuse_a_path_that_is_not_its_gain(gain, reading):
    with pytest.raises(model.BenchError, match=f"model_fbnet at gset {gain}: Rf/Rin reads"):
        model.paths(4.1e3, {**READINGS, gain: reading})


def test_paths_need_every_gain():
    readings = {gain: r for gain, r in READINGS.items() if gain != 2}
    with pytest.raises(model.BenchError, match="model_fbnet: no reading at gset 2"):
        model.paths(4.1e3, readings)


def test_paths_refuse_a_garbled_lead():
    with pytest.raises(model.BenchError, match="not a capacitance"):
        model.paths(4.1e3, {**READINGS, 8: (32.8e3, -250.0)})


def test_a_gset_run_without_its_figure_fails_the_bench():
    with pytest.raises(model.BenchError, match="model_fbnet at gset 2: no figure cf_ff"):
        model.need({"rf_ohm": 8.2e3}, "model_fbnet at gset 2", "rf_ohm", "cf_ff")


def test_a_wake_run_without_the_start_up_s_figure_fails_the_bench():
    with pytest.raises(model.BenchError, match="model_wake: no figure su_min"):
        model.need({"vout_pd_max": 1e-6}, "model_wake", "su_min")


@pytest.mark.parametrize("t_dm, t_cm, vcm, t_loop", [(1.3475e-6, 1.0881e-6, 0.9, 0.1652e-6),
                                                     (2.618e-6, 2.409e-6, 0.81, 0.25e-6),
                                                     (0.9e-6, 1.01e-6, 0.99, 0.9e-6)])
def test_wake_fit_puts_the_model_s_wake_up_on_the_transistors(t_dm, t_cm, vcm, t_loop):
    twake, tcm = model.wake_fit(t_dm, t_cm, vcm, t_loop)
    assert twake + t_loop == pytest.approx(t_dm, rel=1e-12)
    assert tcm * math.log(vcm / 0.025) == pytest.approx(t_cm, rel=1e-12)


def test_wake_fit_by_hand():
    # 1.35 us less 0.15 us of the loop's own; 1.08 us over ln(0.9 / 0.025) = ln 36 = 3.5835
    twake, tcm = model.wake_fit(1.35e-6, 1.08e-6, 0.9, 0.15e-6)
    assert twake == pytest.approx(1.20e-6, rel=1e-12)
    assert tcm == pytest.approx(0.30138e-6, rel=1e-4)


@pytest.mark.parametrize("t_dm, t_cm, vcm, t_loop, message", [
    (0.1e-6, 1.0e-6, 0.9, 0.2e-6, "before the model's loop settles from rest"),
    (1.3e-6, 1.0e-6, 0.9, float("nan"), "no dead time fits"),
    (1.3e-6, 0.0, 0.9, 0.2e-6, "no TCM fits"),
    (1.3e-6, float("nan"), 0.9, 0.2e-6, "no TCM fits"),
    (1.3e-6, 1.0e-6, 0.02, 0.2e-6, "no common-mode wake-up to fit"),
    (1.3e-6, 1.0e-6, float("nan"), 0.2e-6, "no common-mode wake-up to fit")])
def test_wake_fit_refuses_what_no_dead_time_or_tcm_fits(t_dm, t_cm, vcm, t_loop, message):
    with pytest.raises(model.BenchError, match=message):
        model.wake_fit(t_dm, t_cm, vcm, t_loop)


def test_wake_timing_comes_from_the_deck():
    # PD falls at 18 us, the run ends WAKE_AWAKE later, and wake.py's intervals lie inside it
    assert model.WAKE_EDGE == pytest.approx(18e-6)
    deck = (ROOT / "benches" / "model_wake.sp").read_text()
    assert re.search(r"^tran 2n (\S+) ", deck, re.M).group(1) == "28u"
    assert model.WAKE_EDGE + model.WAKE_AWAKE == pytest.approx(28e-6)
    assert model.WAKE_BEFORE[1] < model.WAKE_EDGE < model.WAKE_WINDOW[0] < model.WAKE_WINDOW[1] < 28e-6
    assert model.MODEL_FALL + model.WAKE_BEFORE[0] - model.WAKE_EDGE > 0


def test_model_wake_reads_the_model_s_wake_up(tmp_path):
    # one closed-loop pole of 20 ns, no slew limit: the wake-up is TWAKE + 20 ns ln 1000 for the
    # differential output and TCM ln(0.9 / 0.025) for the common mode
    a0, beta, tau = 1e9, 0.2, 20e-9
    params = {"RIN": 4e3, "RF4": 16e3, "CIN": 1.0 / (2 * math.pi * 3.2e3 * 1e13), "A0": a0,
              "F1": 1.0 / (2 * math.pi * tau * a0 * beta), "F2": 1e13, "SR": 1e15, "TWAKE": 0.4e-6, "TCM": 0.2e-6}
    t_wake, t_dm, t_cm = model.model_wake({"SIGNOFF_DIR": str(tmp_path)}, params, 0.9, 0.1, "wake")
    assert t_dm == pytest.approx(0.4e-6 + tau * math.log(1000), abs=2e-9)
    assert t_cm == pytest.approx(0.2e-6 * math.log(36), abs=0.5e-9)
    assert t_wake == max(t_dm, t_cm)
