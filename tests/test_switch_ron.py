import math

import pytest

from bench_stub import run_bench, stub_text

NO_FIGURES = "no figures: no such gain or ramps outside the operating window"
FIGURES = ("x_in_max_pct", "x_path_max_pct", "x_max_pct", "x_in_lo_pct", "x_in_hi_pct",
           "x_path_lo_pct", "x_path_hi_pct", "vsum_max_v", "ron_in_max_ohm", "ron_path_max_ohm")


def run_switch_ron(tmp_path, gset=4, **stub):
    figures, log = run_bench(tmp_path, "switch_ron", stub_text("stub_switch_ron.spice", **stub),
                             {"gset": gset})
    return figures, log


def summing_node(gset, shift):
    # tt, 1.8 v: the pins' common mode at vcm + shift, outputs at vcm
    return 0.9 + shift * gset / (1 + gset)


class TestKnownFractions:
    @pytest.mark.parametrize("gset", [1, 4, 8])
    def test_fractions_and_on_resistance(self, tmp_path, gset):
        figures, _ = run_switch_ron(tmp_path, gset)
        assert figures["x_in_max_pct"] == pytest.approx(2.0, rel=1e-3)
        assert figures["x_path_max_pct"] == pytest.approx(3.0, rel=1e-3)
        assert figures["x_max_pct"] == pytest.approx(3.0, rel=1e-3)
        for end in ("lo", "hi"):
            assert figures[f"x_in_{end}_pct"] == pytest.approx(2.0, rel=1e-3)
            assert figures[f"x_path_{end}_pct"] == pytest.approx(3.0, rel=1e-3)
        # 4 kohm units: the input gate 80 ohm, the path's gate 3 % of gset units
        assert figures["ron_in_max_ohm"] == pytest.approx(80.0, rel=1e-3)
        assert figures["ron_path_max_ohm"] == pytest.approx(120.0 * gset, rel=1e-3)

    def test_input_gate_larger_than_path(self, tmp_path):
        figures, _ = run_switch_ron(tmp_path, 2, stub_xin_p=0.045, stub_xin_n=0.045,
                                    stub_xpath_p=0.01, stub_xpath_n=0.01)
        assert figures["x_in_max_pct"] == pytest.approx(4.5, rel=1e-3)
        assert figures["x_path_max_pct"] == pytest.approx(1.0, rel=1e-3)
        assert figures["x_max_pct"] == pytest.approx(4.5, rel=1e-3)


class TestSides:
    @pytest.mark.parametrize("p, n", [(0.02, 0.035), (0.035, 0.02)])
    def test_input_gate_worst_side(self, tmp_path, p, n):
        figures, _ = run_switch_ron(tmp_path, 4, stub_xin_p=p, stub_xin_n=n)
        assert figures["x_in_max_pct"] == pytest.approx(3.5, rel=1e-3)
        assert figures["x_in_lo_pct"] == pytest.approx(3.5, rel=1e-3)
        assert figures["x_in_hi_pct"] == pytest.approx(3.5, rel=1e-3)
        assert figures["ron_in_max_ohm"] == pytest.approx(140.0, rel=1e-3)
        assert figures["x_max_pct"] == pytest.approx(3.5, rel=1e-3)

    @pytest.mark.parametrize("p, n", [(0.01, 0.04), (0.04, 0.01)])
    def test_path_gate_worst_side(self, tmp_path, p, n):
        figures, _ = run_switch_ron(tmp_path, 8, stub_xpath_p=p, stub_xpath_n=n)
        assert figures["x_path_max_pct"] == pytest.approx(4.0, rel=1e-3)
        assert figures["x_path_lo_pct"] == pytest.approx(4.0, rel=1e-3)
        assert figures["x_path_hi_pct"] == pytest.approx(4.0, rel=1e-3)
        assert figures["ron_path_max_ohm"] == pytest.approx(0.04 * 8 * 4000, rel=1e-3)
        assert figures["x_in_max_pct"] == pytest.approx(2.0, rel=1e-3)


class TestAlongTheRange:
    @pytest.mark.parametrize("gset", [1, 8])
    def test_peak_and_where_it_stands(self, tmp_path, gset):
        # both gates twice as large with the summing node at 0.95 v, on one side only
        figures, _ = run_switch_ron(tmp_path, gset, stub_bump=1, stub_peak=0.95, stub_xin_n=0.01,
                                    stub_xpath_n=0.01)
        assert figures["x_in_max_pct"] == pytest.approx(4.0, rel=3e-3)
        assert figures["x_path_max_pct"] == pytest.approx(6.0, rel=3e-3)
        assert figures["vsum_max_v"] == pytest.approx(0.95, abs=0.005)

    def test_peak_low_in_the_range(self, tmp_path):
        figures, _ = run_switch_ron(tmp_path, 4, stub_bump=1, stub_peak=0.8)
        assert figures["x_path_max_pct"] == pytest.approx(6.0, rel=3e-3)
        assert figures["vsum_max_v"] == pytest.approx(0.8, abs=0.005)

    def test_ends_in_order(self, tmp_path):
        # fraction rising with the summing node: the low end of the pins' range reads less
        gset = 4
        figures, _ = run_switch_ron(tmp_path, gset, stub_slope=1)
        low = 1 + (summing_node(gset, -0.2) - 0.9)
        high = 1 + (summing_node(gset, 0.5) - 0.9)
        assert figures["x_in_lo_pct"] == pytest.approx(2.0 * low, rel=5e-3)
        assert figures["x_in_hi_pct"] == pytest.approx(2.0 * high, rel=5e-3)
        assert figures["x_path_lo_pct"] == pytest.approx(3.0 * low, rel=5e-3)
        assert figures["x_path_hi_pct"] == pytest.approx(3.0 * high, rel=5e-3)
        assert figures["x_path_max_pct"] == pytest.approx(3.0 * high, rel=5e-3)
        assert figures["vsum_max_v"] == pytest.approx(summing_node(gset, 0.5), abs=0.005)


class TestNoFigures:
    def no_figures(self, figures):
        assert not set(FIGURES) & set(figures), figures

    def test_gain_not_a_setting(self, tmp_path):
        figures, log = run_switch_ron(tmp_path, 3)
        self.no_figures(figures)
        assert NO_FIGURES in log

    def test_gain_zero(self, tmp_path):
        figures, _ = run_switch_ron(tmp_path, 0)
        self.no_figures(figures)

    def test_output_common_mode_off(self, tmp_path):
        figures, log = run_switch_ron(tmp_path, 4, stub_cm=0.1)
        assert figures["vocm_err_mv"] == pytest.approx(100.0, abs=0.1)
        self.no_figures(figures)

    def test_tail_off(self, tmp_path):
        figures, _ = run_switch_ron(tmp_path, 4, stub_tail=0.01)
        self.no_figures(figures)

    def test_loop_not_closed(self, tmp_path):
        # an amplifier gain of 5 leaves tens of mV between the summing nodes
        figures, log = run_switch_ron(tmp_path, 4, stub_a=5)
        self.no_figures(figures)
        assert figures["loop_err_mv"] > 10
        assert NO_FIGURES in log

    def test_missing_path_node(self, tmp_path):
        stub = stub_text("stub_switch_ron.spice").replace("xp8 VOP VIN f8p", "xp8 VOP VIN f8q")
        figures, _ = run_bench(tmp_path, "switch_ron", stub, {"gset": 8})
        self.no_figures(figures)

    def test_path_that_is_off(self, tmp_path):
        # the pins choose gain 8 but the stub's gain-8 gates never close
        stub = stub_text("stub_switch_ron.spice").replace("xp8 VOP VIN f8p S8", "xp8 VOP VIN f8p S1")
        figures, _ = run_bench(tmp_path, "switch_ron", stub, {"gset": 8})
        self.no_figures(figures)

    def test_garbled_top_level(self, tmp_path):
        text = stub_text("stub_switch_ron.spice")
        stub = text[: len(text) // 2]
        figures, _ = run_bench(tmp_path, "switch_ron", stub, {"gset": 4})
        self.no_figures(figures)

    def test_negative_fraction(self, tmp_path):
        figures, _ = run_switch_ron(tmp_path, 4, stub_xin_p=-0.02)
        self.no_figures(figures)


def test_figures_are_finite(tmp_path):
    figures, _ = run_switch_ron(tmp_path, 2)
    assert all(math.isfinite(figures[name]) for name in FIGURES)
