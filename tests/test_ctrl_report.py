"""flow/ctrl_report.py's reading of OpenROAD's reports, on excerpts of real runs in tests/cases/ctrl_*:
tests/cases/ctrl_report.log is one whole run of flow/ctrl_report.tcl on the routed block."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import ctrl_report  # noqa: E402
from ctrl_report import ReportError  # noqa: E402

REPORT = (CASES / "ctrl_report.log").read_text()
LIMITS = (CASES / "ctrl_limits_violated.txt").read_text()
HOLD = (CASES / "ctrl_hold_violated.txt").read_text()
DRC = (CASES / "ctrl_drc_violations.rpt").read_text()


def figures(report=REPORT, drc=""):
    return dict(ctrl_report.figures(report, drc))


def cut(text, start, end):
    """text without the lines from the one starting with start to the one before end."""
    head, rest = text.split(start, 1)
    return head + end + rest.split(end, 1)[1]


def test_a_run():
    got = figures()
    assert got["drc_violations"] == 0
    assert got["antenna_net_violations"] == 0 and got["antenna_pin_violations"] == 0
    for corner in ("slow", "fast"):
        for kind in ("slew", "cap", "fanout"):
            assert got[f"max_{kind}_violations_{corner}"] == 0
    assert got["setup_slack_slow_ns"] == pytest.approx(9.943)
    assert got["setup_slack_fast_ns"] == pytest.approx(12.672)
    assert got["hold_slack_slow_ns"] == pytest.approx(0.643)
    assert got["hold_slack_fast_ns"] == pytest.approx(0.158)
    assert got["setup_slack_ns"] == pytest.approx(9.943)
    assert got["hold_slack_ns"] == pytest.approx(0.158)
    # 429 cells less 252 fill and 31 tap
    assert got["cells"] == 146
    assert got["cell_area_um2"] == pytest.approx(2828.96 - 1326.27 - 38.79)
    assert got["die_area_um2"] == pytest.approx(57.31 ** 2, abs=0.01)
    assert got["vddd_current_idle_ua"] == pytest.approx(1.291348e-06 / 1.8 * 1e6)
    assert got["vddd_current_count_ua"] == pytest.approx(9.399465e-05 / 1.8 * 1e6)


def swap(text, a, b):
    return text.replace(a, "\0").replace(b, a).replace("\0", b)


@pytest.mark.parametrize("check", ["setup", "hold"])
def test_worst_of_both_corners_either_way(check):
    straight = figures()
    swapped = figures(swap(REPORT, f"=== section: {check} slow", f"=== section: {check} fast"))
    assert swapped[f"{check}_slack_slow_ns"] == straight[f"{check}_slack_fast_ns"]
    assert swapped[f"{check}_slack_fast_ns"] == straight[f"{check}_slack_slow_ns"]
    assert straight[f"{check}_slack_slow_ns"] != straight[f"{check}_slack_fast_ns"]
    worst = min(straight[f"{check}_slack_slow_ns"], straight[f"{check}_slack_fast_ns"])
    assert straight[f"{check}_slack_ns"] == swapped[f"{check}_slack_ns"] == worst


def test_worst_takes_the_lower_in_either_order():
    assert ctrl_report.worst(0.5, -0.2) == ctrl_report.worst(-0.2, 0.5) == -0.2


def test_a_violated_hold():
    body = HOLD.split("=== section: hold fast\n", 1)[1]
    assert ctrl_report.worst_slack(body) == pytest.approx(-0.674)


def test_limit_violations_counted():
    parts = ctrl_report.sections(LIMITS + "=== section: end\n")
    counts = ctrl_report.limit_violations(parts["limits slow"], parts["limit violators slow"])
    # a fanout row one over its limit prints no slack
    assert counts == {"slew": 4, "fanout": 6, "cap": 3}


def test_limit_violators_against_the_worst_pin():
    parts = ctrl_report.sections(LIMITS + "=== section: end\n")
    with pytest.raises(ReportError):
        ctrl_report.limit_violations(parts["limits slow"], "end of violators\n")


def test_drc_violations_counted():
    assert ctrl_report.drc_count(DRC) == 4
    assert figures(drc=DRC)["drc_violations"] == 4


@pytest.mark.parametrize("drc", [
    DRC.rsplit("\n", 2)[0],                    # cut inside an entry
    DRC.replace("bbox = (49.3650", "bbox = (4x.3650"),
    DRC + "Total violations: 4\n",
])
def test_drc_garbled(drc):
    with pytest.raises(ReportError):
        ctrl_report.drc_count(drc)


@pytest.mark.parametrize("report", [
    REPORT.replace("9.943 (MET)", "9.9x3 (MET)"),
    REPORT.replace("9.943 (MET)", "9.943 (VIOLATED)"),
    REPORT.replace("10.437    9.943", "10.437    9.043"),
    REPORT.replace("[INFO ANT-0001] Found 0 pin violations.", ""),
    REPORT.replace("unannotated     0", "unannotated   487"),
    REPORT.replace("Total                1.290666e-06", "Total                2.290666e-06"),
    REPORT.replace("  Tap cell                                 31      38.79\n", ""),
    REPORT.replace("die area: 0.0 0.0 57.31 57.31", "die area: 0.0 0.0 57.31"),
    REPORT.replace("_169_/Y                                 0.014    0.003    0.011 (MET)",
                   "_169_/Y                                 0.014    0.003    -0.011 (VIOLATED)"),
    REPORT.split("=== section: end")[0],
    cut(REPORT, "=== section: hold fast", "=== section: limits fast"),
    cut(REPORT, "=== section: power count", "=== section: end"),
    REPORT.replace("max_delay/setup group clk", "max_delay/setup group clk\nNo paths found."),
])
def test_garbled_or_missing_fails(report):
    with pytest.raises(ReportError):
        figures(report)


def test_flow_liberty():
    libs = ctrl_report.flow_liberty((CASES / "ctrl_flow_report.log").read_text())
    assert libs["slow"].endswith("sky130_fd_sc_hd__ss_n40C_1v60.lib")
    assert libs["fast"].endswith("sky130_fd_sc_hd__ff_n40C_1v95.lib")
    with pytest.raises(ReportError):
        ctrl_report.flow_liberty("read_liberty -corner slow a.lib\n")


def test_liberty_volts():
    assert ctrl_report.liberty_volts("x/sky130_fd_sc_hd__tt_025C_1v80.lib") == pytest.approx(1.8)
    with pytest.raises(ReportError):
        ctrl_report.liberty_volts("x/typical.lib")


def test_no_build_is_an_error(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "flow/ctrl_report.py"), "--build", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "6_final.odb is missing" in done.stderr
    assert " = " not in done.stdout
