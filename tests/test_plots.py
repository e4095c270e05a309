"""Tests of doc/plots/plots.py on stand-in run folders built from tests/cases/plots_*.

The stand-ins are ngspice runs of small decks with known answers (tests/cases/plots_*.cir):
loop gains of two poles with phase margins of 65.53 deg (a) and 47.40 deg (b), a gain of 4
with one pole at 10 MHz, 8.27 nV/rtHz of resistor noise, a sine with its 3rd harmonic at
-60 dBc and 5th at -80 dBc (THD -59.96 dBc), and RC steps of tau 20 ns (transistors) and 25 ns
(model), which settle to 0.1 % in tau ln(1000) = 138.2 ns and 172.7 ns.
"""
import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "plots" / "plots.py"
CASES = ROOT / "tests" / "cases"
PNGS = ("loop_gain.png", "closed_loop.png", "noise.png", "thd.png", "step.png")
PNG_HEADER = b"\x89PNG\r\n\x1a\n"
CORNERS = "tt,ss_hot"
PM = {"a": 65.5331, "b": 47.3982}


@pytest.fixture(scope="module")
def plots():
    """The script as a module; matplotlib missing is a failure, never a skip."""
    try:
        import matplotlib  # noqa: F401
    except ImportError as error:
        pytest.fail(f"matplotlib is not importable: {error}")
    spec = importlib.util.spec_from_file_location("plots_under_test", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except SystemExit as error:
        pytest.fail(f"doc/plots/plots.py exited on import ({error.code})")
    return module


def copy(case, target):
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(CASES / case, target)


def build_run(base, loops=None, step_corner="tt"):
    """A stand-in spec folder; loops maps a corner to the cases (dm, cm) of its two loops."""
    loops = loops or {"tt": ("a", "a"), "ss_hot": ("b", "a")}
    run = base / "spec"
    for corner, cases in loops.items():
        for loop, case in zip(("dm", "cm"), cases):
            copy(f"plots_loop_{case}.log", run / f"loop_{loop}" / corner / "run.log")
            copy(f"plots_loop_{case}.txt", run / f"loop_{loop}" / corner / "loop_gain.txt")
        copy("plots_cl.log", run / "cl_ac" / corner / "run.log")
        copy("plots_cl_gain.txt", run / "cl_ac" / corner / "cl_gain.txt")
    copy("plots_noise.log", run / "noise" / "ss_hot" / "run.log")
    copy("plots_noise_density.txt", run / "noise" / "ss_hot" / "noise_density.txt")
    copy("plots_noise_post.log", run / "noise" / "ss_hot" / "post.log")
    copy("plots_thd_out.txt", run / "thd" / "ss_cold" / "thd_out.txt")
    copy("plots_thd_post.log", run / "thd" / "ss_cold" / "post.log")
    copy("plots_step_trace.txt", run / "model" / step_corner / "model_step" / "step_trace.txt")
    copy("plots_model_trace.txt", run / "model" / step_corner / "model" / "trace.txt")
    return run


def run_main(plots, capsys, run, out, *extra):
    code = plots.main([str(run), str(out), "--corners", CORNERS, *extra])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def assert_refused(code, err, out, *words):
    assert code == 1
    lines = err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("plots: ERROR "), err
    for word in words:
        assert word in lines[0], lines[0]
    assert not out.exists() or not any(out.iterdir()), "a figure was written"


# ---------------------------------------------------------------- the whole set

def test_writes_five_pngs_with_known_figures(plots, capsys, tmp_path):
    run, out = build_run(tmp_path), tmp_path / "out"
    code, stdout, err = run_main(plots, capsys, run, out)
    assert code == 0, err
    for name in PNGS:
        data = (out / name).read_bytes()
        assert data.startswith(PNG_HEADER), name
        width, height = int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")
        assert (width, height) == (800, 500), name
        assert 5_000 < len(data) < 100_000, (name, len(data))
    assert not list(out.glob(".*")), "a staging file was left"

    assert "loop_gain.png at ss_hot, least phase margin 47.40 deg (dm)" in stdout
    assert "noise.png at ss_hot, 8.27 nV/rtHz at 100 kHz" in stdout
    assert "thd.png at ss_cold, THD -59.96 dBc" in stdout
    settled = re.search(r"step.png at tt, settled in ([\d.]+) ns \(transistors\) and ([\d.]+) ns \(model\)", stdout)
    assert settled, stdout
    assert float(settled.group(1)) == pytest.approx(138.2, rel=0.02)
    assert float(settled.group(2)) == pytest.approx(172.7, rel=0.02)


def test_command_line_exit_and_error_line(tmp_path):
    # the script as run by hand: a missing input is one line on stderr, exit status 1
    run, out = build_run(tmp_path), tmp_path / "out"
    (run / "noise" / "ss_hot" / "post.log").unlink()
    result = subprocess.run([sys.executable, str(SCRIPT), str(run), str(out), "--corners", CORNERS],
                            capture_output=True, text=True, timeout=60)
    assert_refused(result.returncode, result.stderr, out, "missing file", "post.log")


# ---------------------------------------------------------------- the loop-gain corner

@pytest.mark.parametrize("loops, corner, loop", [
    ({"tt": ("a", "a"), "ss_hot": ("b", "a")}, "ss_hot", "dm"),
    ({"tt": ("b", "a"), "ss_hot": ("a", "a")}, "tt", "dm"),
    ({"tt": ("a", "b"), "ss_hot": ("a", "a")}, "tt", "cm"),
    ({"tt": ("a", "a"), "ss_hot": ("a", "b")}, "ss_hot", "cm"),
])
def test_loop_gain_at_least_phase_margin(plots, tmp_path, loops, corner, loop):
    run = build_run(tmp_path, loops)
    worst, margins = plots.loop_corner(run, list(loops))
    assert worst == corner
    assert margins[worst][loop] == pytest.approx(PM["b"], abs=1e-3)
    curves = plots.loop_curves(run, worst, margins[worst])
    assert curves[loop][4] == pytest.approx(PM["b"], abs=0.05)   # the curve drawn is the least margin's


def test_loop_curve_from_another_run_refused(plots, capsys, tmp_path):
    run, out = build_run(tmp_path), tmp_path / "out"
    copy("plots_loop_a.txt", run / "loop_dm" / "ss_hot" / "loop_gain.txt")   # its run.log says 47.40
    code, _, err = run_main(plots, capsys, run, out)
    assert_refused(code, err, out, "loop_dm", "65.53", "47.40")


# ---------------------------------------------------------------- readers and settings

def test_wrdata_pairs_and_single_scale(plots, tmp_path):
    # "f tdb f tph" rows, and the same with wr_singlescale, "f tdb tph"
    pairs = CASES / "plots_loop_a.txt"
    single = tmp_path / "single.txt"
    rows = [line.split() for line in pairs.read_text().splitlines()]
    single.write_text("".join(f"{r[0]} {r[1]} {r[3]}\n" for r in rows))
    f1, (db1, ph1) = plots.read_wrdata(pairs, 2)
    f2, (db2, ph2) = plots.read_wrdata(single, 2)
    assert (f1 == f2).all() and (db1 == db2).all() and (ph1 == ph2).all()
    assert db1[0] == pytest.approx(76.99, abs=0.01) and ph1[0] == pytest.approx(-45.0, abs=0.01)
    # x columns that differ are not one vector pair each
    skewed = tmp_path / "skewed.txt"
    skewed.write_text("".join(f"{r[0]} {r[1]} {float(r[2]) * 2} {r[3]}\n" for r in rows))
    with pytest.raises(plots.PlotError, match="4 columns, not 2 vector"):
        plots.read_wrdata(skewed, 2)


def test_settings_from_the_project(plots):
    assert plots.limits_corners() == ["tt", "ss_cold", "ss_hot", "ff_hot"]
    assert plots.thd_settings() == (10e3, 4)
    t_up, t_down, before, window = plots.step_settings()
    assert (t_up, t_down) == (0.5e-6, 2.0e-6) and before > 0 and window > 0


# ---------------------------------------------------------------- missing and garbled inputs

@pytest.mark.parametrize("missing", [
    "loop_cm/tt/run.log",
    "loop_dm/ss_hot/loop_gain.txt",
    "cl_ac/tt/cl_gain.txt",
    "noise/ss_hot/noise_density.txt",
    "thd/ss_cold/thd_out.txt",
    "thd/ss_cold/post.log",
    "model/tt/model_step/step_trace.txt",
    "model/tt/model/trace.txt",
])
def test_missing_file_writes_nothing(plots, capsys, tmp_path, missing):
    run, out = build_run(tmp_path), tmp_path / "out"
    (run / missing).unlink()
    code, _, err = run_main(plots, capsys, run, out)
    assert_refused(code, err, out, missing.split("/")[-1])


def test_step_corner_without_files(plots, capsys, tmp_path):
    run, out = build_run(tmp_path, step_corner="ss_cold"), tmp_path / "out"
    code, _, err = run_main(plots, capsys, run, out)          # --corner defaults to tt
    assert_refused(code, err, out, "model/tt")
    code, stdout, err = run_main(plots, capsys, run, out, "--corner", "ss_cold")
    assert code == 0, err
    assert "step.png at ss_cold" in stdout


def garble(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("what, change, words", [
    ("garbled number", lambda run: copy("plots_garbled_loop_gain.txt", run / "loop_dm/ss_hot/loop_gain.txt"),
     ["loop_gain.txt", "7.5O2356493e+01"]),
    ("not finite", lambda run: garble(run / "cl_ac/tt/cl_gain.txt", "1.20411998e+01", "nan"),
     ["cl_gain.txt", "not finite"]),
    ("three columns", lambda run: garble(run / "noise/ss_hot/noise_density.txt", "\n", " 1.0\n"),
     ["noise_density.txt:2: 2 columns, line 1 has 3"]),
    ("printed figure", lambda run: garble(run / "loop_cm/tt/run.log", "pm_deg = 6.553310e+01", "pm_deg = 6.5x"),
     ["run.log", "pm_deg"]),
    ("no figure", lambda run: garble(run / "cl_ac/ss_hot/run.log", "bw_mhz =", "bw ="),
     ["run.log", "bw_mhz"]),
    ("post line", lambda run: garble(run / "noise/ss_hot/post.log", "noise part 2 at 100 kHz", "noise part 2 at 10 kHz"),
     ["post.log", "unparsed"]),
    ("thd of another record", lambda run: garble(run / "thd/ss_cold/post.log", "-59.96", "-69.96"),
     ["thd_out.txt", "-69.96"]),
    ("step columns", lambda run: copy("plots_model_trace.txt", run / "model/tt/model_step/step_trace.txt"),
     ["step_trace.txt", "expected 3 columns"]),
    ("step trace cut", lambda run: (run / "model/tt/model/trace.txt").write_text(
        "".join((CASES / "plots_model_trace.txt").read_text().splitlines(keepends=True)[:200])),
     ["trace.txt", "too short"]),
    ("half step", lambda run: (run / "model/tt/model/trace.txt").write_text("".join(
        f"{float(t):.8e} {0.5 * float(v):.8e}\n" for t, v in
        (line.split() for line in (CASES / "plots_model_trace.txt").read_text().splitlines()))),
     ["trace.txt", "the up-step is 0.2500 V"]),
    ("binary", lambda run: (run / "thd/ss_cold/thd_out.txt").write_bytes(b"\x89PNG\r\n\x1a\n\0\0"),
     ["thd_out.txt: not a text file"]),
])
def test_garbled_file_writes_nothing(plots, capsys, tmp_path, what, change, words):
    run, out = build_run(tmp_path), tmp_path / "out"
    change(run)
    code, _, err = run_main(plots, capsys, run, out)
    assert_refused(code, err, out, *words)
