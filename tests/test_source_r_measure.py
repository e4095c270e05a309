import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODELS = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
STUB_PARAMS = ".param stub_gain=-4 stub_rp=4k stub_rn=4k"


def run_source_r(tmp_path, rsrc, gain=-4, rp="4k", rn="4k", gset=4):
    (tmp_path / "spice").mkdir(parents=True)
    (tmp_path / "benches").mkdir()
    stub = (ROOT / "tests/cases/stub_source_r.spice").read_text()
    assert STUB_PARAMS in stub
    stub = stub.replace(STUB_PARAMS, f".param stub_gain={gain} stub_rp={rp} stub_rn={rn}")
    (tmp_path / "spice/wealdamp.spice").write_text(stub)
    shutil.copy(ROOT / "spice/adc_load.spice", tmp_path / "spice/adc_load.spice")
    shutil.copy(ROOT / "benches/pins.inc", tmp_path / "benches/pins.inc")
    title, _, body = (ROOT / "benches/source_r.sp").read_text().partition("\n")
    assert ".param pins_ramp=1 rsrc=100" in body
    body = body.replace(".param pins_ramp=1 rsrc=100", f".param pins_ramp=1 rsrc={rsrc}")
    head, end, _ = body.rpartition(".end")
    assert end
    deck = (f"{title}\n.lib {MODELS} tt\n.param vdd=1.8\n.temp 27\n.option num_threads=1\n"
            f"{head}.param gset={gset}\n.end\n")
    (tmp_path / "run.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=300)
    figures = {}
    for line in run.stdout.splitlines():
        match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


class TestSourceRMeasure:
    def test_stiff_source(self, tmp_path):
        # 4 kohm a side: 8 kohm between the pins, and the source sees the gain at the pins
        figures = run_source_r(tmp_path, 0.001)
        assert figures["zin_kohm"] == pytest.approx(8.0, rel=1e-3)
        assert figures["gain_pins"] == pytest.approx(4.0, rel=1e-3)
        assert figures["gain_src"] == pytest.approx(4.0, rel=1e-3)

    def test_source_resistance_divides_the_gain(self, tmp_path):
        # 1 kohm a side against 4 kohm a side: 4 x 4/5
        figures = run_source_r(tmp_path, 1000)
        assert figures["zin_kohm"] == pytest.approx(8.0, rel=1e-3)
        assert figures["gain_pins"] == pytest.approx(4.0, rel=1e-3)
        assert figures["gain_src"] == pytest.approx(3.2, rel=1e-3)

    def test_lower_input_resistance(self, tmp_path):
        # 2 kohm a side: 4 kohm between the pins, and 100 ohm a side takes 1/21 of the gain
        figures = run_source_r(tmp_path, 100, rp="2k", rn="2k")
        assert figures["zin_kohm"] == pytest.approx(4.0, rel=1e-3)
        assert figures["gain_src"] == pytest.approx(4.0 * 20 / 21, rel=1e-3)

    def test_unequal_sides_both_orders(self, tmp_path):
        # the mean of the two sides' currents: 2 / (1/4k + 1/2k) = 5.333 kohm whichever side is lower
        low_n = run_source_r(tmp_path / "n", 0.001, rp="4k", rn="2k")
        low_p = run_source_r(tmp_path / "p", 0.001, rp="2k", rn="4k")
        assert low_n["zin_kohm"] == pytest.approx(16.0 / 3, rel=1e-3)
        assert low_p["zin_kohm"] == pytest.approx(16.0 / 3, rel=1e-3)

    def test_non_inverting_gain_reads_negative(self, tmp_path):
        figures = run_source_r(tmp_path, 100, gain=4)
        assert figures["gain_pins"] == pytest.approx(-4.0, rel=1e-3)
        assert figures["gain_src"] == pytest.approx(-4.0 * 40 / 41, rel=1e-3)

    def test_gain_of_eight_with_its_smaller_signal(self, tmp_path):
        figures = run_source_r(tmp_path, 100, gain=-8, gset=8)
        assert figures["zin_kohm"] == pytest.approx(8.0, rel=1e-3)
        assert figures["gain_pins"] == pytest.approx(8.0, rel=1e-3)
        assert figures["gain_src"] == pytest.approx(8.0 * 40 / 41, rel=1e-3)

    def test_open_inputs_give_no_plausible_impedance(self, tmp_path):
        # no current into the pins: the figure is absent or far beyond any resistor of the design
        figures = run_source_r(tmp_path, 100, rp="1e12", rn="1e12")
        assert not 0 < figures.get("zin_kohm", float("inf")) < 1e6
