import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import noise_top  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "noise_top.py"


def write_raw(path, freqs, sources):
    """An ngspice ascii noise raw file; sources maps a vector name to its densities."""
    names = ["frequency", "inoise_spectrum"] + list(sources) + ["onoise_spectrum"]
    total = [sum(v[k] ** 2 for name, v in sources.items() if not any(
        name.startswith(o + sep) for o in sources for sep in "._" if o != name)) ** 0.5
        for k in range(len(freqs))]
    columns = [freqs, [1.0] * len(freqs)] + list(sources.values()) + [total]
    lines = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(freqs)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(freqs)):
        lines.append(f" {point}\t{columns[0][point]:.9e}")
        lines += [f"\t{column[point]:.9e}" for column in columns[1:]]
    path.write_text("\n".join(lines) + "\n")


def devices(big, small):
    return {
        "onoise.m.xdut.xota.xm1.msky130_fd_pr__nfet_01v8_lvt": [big, big],
        "onoise.m.xdut.xota.xm1.msky130_fd_pr__nfet_01v8_lvt.id": [big, big],
        "onoise_r.xdut.xfb.xr1.rbody": [small, small],
        "onoise_r.xdut.xfb.xr1.rbody_thermal": [small, small],
        "onoise_r.xdut.xfb.xr1.rhead": [small, small],
    }


def test_shares_known_answer(tmp_path):
    raw = tmp_path / "n.raw"
    write_raw(raw, [1e3, 1e5], devices(3e-6, 2e-6))
    shares = noise_top.top_parts(raw, 1e5, 5)
    # the resistor's two elements add: 2 x 4 against 9
    assert [name for _, name in shares] == ["xdut.xota.xm1", "xdut.xfb.xr1"]
    assert shares[0][0] == pytest.approx(9 / 17, rel=1e-6)
    assert shares[1][0] == pytest.approx(8 / 17, rel=1e-6)


def test_order_follows_size_both_ways(tmp_path):
    raw = tmp_path / "n.raw"
    write_raw(raw, [1e3, 1e5], devices(1e-6, 2e-6))
    shares = noise_top.top_parts(raw, 1e5, 5)
    assert [name for _, name in shares] == ["xdut.xfb.xr1", "xdut.xota.xm1"]
    assert shares[0][0] == pytest.approx(8 / 9, rel=1e-6)


def test_picks_the_asked_frequency(tmp_path):
    raw = tmp_path / "n.raw"
    sources = devices(1e-6, 1e-6)
    sources["onoise.m.xdut.xota.xm1.msky130_fd_pr__nfet_01v8_lvt"] = [4e-6, 1e-6]
    sources["onoise.m.xdut.xota.xm1.msky130_fd_pr__nfet_01v8_lvt.id"] = [4e-6, 1e-6]
    write_raw(raw, [1e3, 1e5], sources)
    assert noise_top.top_parts(raw, 1e3, 1)[0][1] == "xdut.xota.xm1"
    assert noise_top.top_parts(raw, 1e5, 1)[0][1] == "xdut.xfb.xr1"


def test_command_prints_figures(tmp_path):
    raw = tmp_path / "n.raw"
    write_raw(raw, [1e3, 1e5], devices(3e-6, 2e-6))
    run = subprocess.run([sys.executable, str(SCRIPT), "--file", str(raw), "--count", "2"],
                         capture_output=True, text=True)
    assert run.returncode == 0
    assert "noise_part1_pct = 52.94" in run.stdout
    assert "xota.xm1" in run.stdout


@pytest.mark.parametrize("text", [
    "",
    "Title: t\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\n",
    "Title: t\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tfrequency\tx\n\t1\tonoise_spectrum\tv\nValues:\n 0\t1e5\n\tgarbage\n",
    "Title: t\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tx\n\t1\tonoise_spectrum\tv\nValues:\n 0\t1e5\n\t1e-9\n",
])
def test_garbled_raw_fails(tmp_path, text):
    raw = tmp_path / "n.raw"
    raw.write_text(text)
    run = subprocess.run([sys.executable, str(SCRIPT), "--file", str(raw)], capture_output=True, text=True)
    assert run.returncode != 0
    assert "=" not in run.stdout


def test_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), "--file", str(tmp_path / "none.raw")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stdout == ""


def test_frequency_not_in_sweep_fails(tmp_path):
    raw = tmp_path / "n.raw"
    write_raw(raw, [1e3, 1e5], devices(3e-6, 2e-6))
    with pytest.raises(noise_top.RawError):
        noise_top.top_parts(raw, 1e4, 5)
