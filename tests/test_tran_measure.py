import pytest

from bench_stub import run_bench, stub_text


def run_tran(tmp_path, gain, cm, start="5u", gset=None):
    stub = stub_text("stub_wealdamp.spice", stub_gain=gain, stub_cm=cm, stub_start=start)
    figures, _ = run_bench(tmp_path, "tran", stub, {} if gset is None else {"gset": gset})
    return figures


class TestTranMeasure:
    def test_gain_at_the_pins(self, tmp_path):
        # the stub's 4.5 kohm inputs drop the source by 2 %: referred to the pins the gain is 4.000
        figures = run_tran(tmp_path, -4, 0.01)
        assert figures["gain"] == pytest.approx(4.0, abs=0.002)
        assert figures["gain_err_pct"] == pytest.approx(0.0, abs=0.05)
        assert figures["vocm_err_mv"] == pytest.approx(10.0, abs=0.2)
        assert figures["t_start_us"] == pytest.approx(5.0, abs=0.05)

    def test_common_mode_error_below_vcm_is_a_magnitude(self, tmp_path):
        figures = run_tran(tmp_path, -4, -0.01)
        assert figures["vocm_err_mv"] == pytest.approx(10.0, abs=0.2)

    def test_non_inverting_gain_reads_negative(self, tmp_path):
        figures = run_tran(tmp_path, 4, 0.0)
        assert figures["gain"] == pytest.approx(-4.0, abs=0.002)
        assert figures["gain_err_pct"] == pytest.approx(-200.0, abs=0.05)

    def test_half_gain(self, tmp_path):
        figures = run_tran(tmp_path, -2, 0.0)
        assert figures["gain"] == pytest.approx(2.0, abs=0.002)
        assert figures["gain_err_pct"] == pytest.approx(-50.0, abs=0.05)

    def test_later_start(self, tmp_path):
        figures = run_tran(tmp_path, -4, 0.0, start="12u")
        assert figures["t_start_us"] == pytest.approx(12.0, abs=0.05)


class TestGainError:
    """gain_err_pct = 100 (gain/gset - 1), with the gain set by the pins' gset (4 when gset is 0)."""

    def test_gain_two_at_gset_two(self, tmp_path):
        figures = run_tran(tmp_path, -2, 0.0, gset=2)
        assert figures["gain"] == pytest.approx(2.0, abs=0.002)
        assert figures["gain_err_pct"] == pytest.approx(0.0, abs=0.1)

    def test_gain_two_at_gset_one_reads_double(self, tmp_path):
        figures = run_tran(tmp_path, -2, 0.0, gset=1)
        assert figures["gain"] == pytest.approx(2.0, abs=0.002)
        assert figures["gain_err_pct"] == pytest.approx(100.0, abs=0.1)

    def test_gain_eight_at_gset_eight(self, tmp_path):
        figures = run_tran(tmp_path, -8, 0.0, gset=8)
        assert figures["gain"] == pytest.approx(8.0, abs=0.004)
        assert figures["gain_err_pct"] == pytest.approx(0.0, abs=0.05)

    def test_every_pin_low_is_held_to_four(self, tmp_path):
        # gset 0 leaves every pin low, where the circuit closes its gain-4 path
        four = run_tran(tmp_path / "four", -4, 0.0, gset=0)
        two = run_tran(tmp_path / "two", -2, 0.0, gset=0)
        assert four["gain_err_pct"] == pytest.approx(0.0, abs=0.1)
        assert two["gain_err_pct"] == pytest.approx(-50.0, abs=0.1)

    def test_small_gain_error_keeps_its_sign(self, tmp_path):
        # 1 % low and 1 % high at gain 8: the row's two limits
        low = run_tran(tmp_path / "low", -7.92, 0.0, gset=8)
        high = run_tran(tmp_path / "high", -8.08, 0.0, gset=8)
        assert low["gain_err_pct"] == pytest.approx(-1.0, abs=0.05)
        assert high["gain_err_pct"] == pytest.approx(1.0, abs=0.05)

    def test_stub_without_gain_pins_fails(self, tmp_path):
        stub = stub_text("stub_wealdamp.spice").replace(" VCM S1 S2 S4 S8 PD S1B S2B S4B S8B PDB\n", " VCM PD PDB\n")
        assert " VCM PD PDB\n" in stub
        figures, log = run_bench(tmp_path, "tran", stub, {"gset": 2})
        assert "gain_err_pct" not in figures
        assert "gain" not in figures
