"""Runs a bench of benches/ on a stand-in for the top level, laid out as signoff lays out a run."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MODELS = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)")


def run_bench(tmp_path, bench, stub, params=None):
    """Figures that the deck prints as 'name = number', and ngspice's output.

    The stub's text stands in for spice/wealdamp.spice; the deck's includes are copied
    beside it. As in a signoff run the corner's parameters follow the deck, so the last
    .param (gset among them) wins over the deck's own default.
    """
    (tmp_path / "spice").mkdir(parents=True)
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice/wealdamp.spice").write_text(stub)
    shutil.copy(ROOT / "spice/adc_load.spice", tmp_path / "spice/adc_load.spice")
    shutil.copy(ROOT / "benches/pins.inc", tmp_path / "benches/pins.inc")
    title, _, body = (ROOT / f"benches/{bench}.sp").read_text().partition("\n")
    body = re.sub(r"(?m)^\.end\s*\Z", "", body.rstrip() + "\n")
    settings = {"vdd": 1.8, **(params or {})}
    tail = "".join(f".param {name}={value}\n" for name, value in settings.items())
    deck = f"{title}\n.lib {MODELS} tt\n.temp 27\n.option num_threads=1\n{body}{tail}.end\n"
    (tmp_path / "run.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=300)
    figures = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, run.stdout + run.stderr


def stub_text(name, **values):
    """A stub of tests/cases with its .param defaults replaced by values."""
    text = (CASES / name).read_text()
    for key, value in values.items():
        text, count = re.subn(rf"(?<=[ \t]){key}=\S+", f"{key}={value}", text, count=1)
        assert count == 1, f"{name} has no parameter {key}"
    return text
