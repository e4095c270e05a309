import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODELS = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"


def run_tran(tmp_path, gain, cm, start="5u"):
    (tmp_path / "spice").mkdir()
    stub = (ROOT / "tests/cases/stub_wealdamp.spice").read_text()
    stub = stub.replace(".param stub_gain=-4 stub_cm=0.01 stub_start=5u",
                        f".param stub_gain={gain} stub_cm={cm} stub_start={start}")
    (tmp_path / "spice/wealdamp.spice").write_text(stub)
    shutil.copy(ROOT / "spice/adc_load.spice", tmp_path / "spice/adc_load.spice")
    title, _, body = (ROOT / "benches/tran.sp").read_text().partition("\n")
    deck = f"{title}\n.lib {MODELS} tt\n.param vdd=1.8\n.temp 27\n.option num_threads=1\n{body}"
    (tmp_path / "run.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=300)
    figures = {}
    for line in run.stdout.splitlines():
        match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


class TestTranMeasure:
    def test_gain_at_the_pins(self, tmp_path):
        # the stub's 4.5 kohm inputs drop the source by 2 %: referred to the pins the gain is 4.000
        figures = run_tran(tmp_path, -4, 0.01)
        assert figures["gain"] == pytest.approx(4.0, abs=0.002)
        assert figures["vocm_err_mv"] == pytest.approx(10.0, abs=0.2)
        assert figures["t_start_us"] == pytest.approx(5.0, abs=0.05)

    def test_common_mode_error_below_vcm_is_a_magnitude(self, tmp_path):
        figures = run_tran(tmp_path, -4, -0.01)
        assert figures["vocm_err_mv"] == pytest.approx(10.0, abs=0.2)

    def test_non_inverting_gain_reads_negative(self, tmp_path):
        figures = run_tran(tmp_path, 4, 0.0)
        assert figures["gain"] == pytest.approx(-4.0, abs=0.002)

    def test_half_gain(self, tmp_path):
        figures = run_tran(tmp_path, -2, 0.0)
        assert figures["gain"] == pytest.approx(2.0, abs=0.002)

    def test_later_start(self, tmp_path):
        figures = run_tran(tmp_path, -4, 0.0, start="12u")
        assert figures["t_start_us"] == pytest.approx(12.0, abs=0.05)
