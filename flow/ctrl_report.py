#!/usr/bin/env python3
"""Figures of the routed wealdamp_ctrl, from the flow's results in build/ctrl (run `make ctrl`
first), printed as "name = number":

- violations: the detailed router's DRC check on 6_final.odb, antennas, and max slew,
  capacitance and fanout at the slow and the fast corner;
- the worst setup and hold slack at each corner and over both, with a 5 % derate
  (setup counts recovery and clock-gating checks, hold counts removal);
- cells without fill and tap cells, their area, and the die's area;
- the current from VDDD at 50 MHz, idle (ready, the clock gate closed) and counting (a wake-up
  count running): the routed netlist in Icarus with the kit's cell models, one VCD a state,
  read by OpenROAD's report_power at the typical Liberty, power over its supply voltage.

Anything missing or unread is an error with exit status 1, never a figure.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd"
TYP_LIB = CELLS / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
STATES = ("idle", "count")
CORNERS = ("slow", "fast")
LIMITS = {"max slew": "slew", "max capacitance": "cap", "max fanout": "fanout"}


class ReportError(Exception):
    pass


def sections(text):
    """{name: body} of the lines between '=== section: NAME' markers; the last must be 'end'."""
    found = {}
    name = None
    for line in text.splitlines():
        mark = re.match(r"=== section: (.+)$", line)
        if mark:
            name = mark.group(1).strip()
            if name in found:
                raise ReportError(f"section '{name}' twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    if name != "end":
        raise ReportError("the report stops before its end section")
    return {key: "\n".join(lines) for key, lines in found.items()}


def section(parts, name):
    if name not in parts:
        raise ReportError(f"no section '{name}'")
    return parts[name]


NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
CHECK_ROW = re.compile(rf"^(\S.*?)\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+\((MET|VIOLATED)\)$")


def worst_slack(text):
    """The worst slack of report_checks -format end over its path groups, one path each."""
    groups = []
    for line in text.splitlines():
        line = line.rstrip()
        if not line.strip() or line.startswith("---") or re.match(r"^\s+Required\s+Actual$", line) \
                or re.match(r"^Endpoint\s+Delay\s+Delay\s+Slack$", line):
            continue
        if re.match(r"^(max_delay/setup|min_delay/hold) group \S+$", line):
            groups.append([])
            continue
        match = CHECK_ROW.match(line)
        if not match or not groups:
            raise ReportError(f"unread path line: {line!r}")
        required, actual, slack = (float(match.group(i)) for i in (2, 3, 4))
        if min(abs(required - actual - slack), abs(actual - required - slack)) > 0.0015:
            raise ReportError(f"slack does not follow from its times: {line!r}")
        if (slack < 0) != (match.group(5) == "VIOLATED"):
            raise ReportError(f"slack and verdict disagree: {line!r}")
        groups[-1].append(slack)
    if not groups or any(len(group) != 1 for group in groups):
        raise ReportError("no path group, or one without its one slack")
    return min(group[0] for group in groups)


LIMIT_ROW = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?)\s+(-?\d+(?:\.\d+)?)\s+(-?\d+(?:\.\d+)?)?\s*\((MET|VIOLATED)\)$")


def limit_tables(text):
    """{kind: [verdicts]} of report_check_types' max slew, capacitance and fanout tables."""
    tables = {}
    kind = None
    for line in text.splitlines():
        line = line.rstrip()
        if not line.strip() or line.startswith("---") or line.startswith("Pin "):
            continue
        if line in LIMITS:
            kind = LIMITS[line]
            if kind in tables:
                raise ReportError(f"table '{line}' twice")
            tables[kind] = []
            continue
        match = LIMIT_ROW.match(line)
        if not match or kind is None:
            raise ReportError(f"unread limit line: {line!r}")
        tables[kind].append(match.group(5) == "VIOLATED")
    return tables


def limit_violations(worst_text, violators_text):
    """{kind: count} from the violators' tables, checked against the worst pin of each kind."""
    worst = limit_tables(worst_text)
    if set(worst) != set(LIMITS.values()) or any(len(rows) != 1 for rows in worst.values()):
        raise ReportError("the worst pins of slew, capacitance and fanout are not all there")
    if not violators_text.rstrip().endswith("end of violators"):
        raise ReportError("the violators' report does not end")
    violators = limit_tables(violators_text.rstrip()[: -len("end of violators")])
    counts = {}
    for kind in LIMITS.values():
        rows = violators.get(kind, [])
        if not all(rows):
            raise ReportError(f"a met {kind} row among the violators")
        if worst[kind][0] != bool(rows):
            raise ReportError(f"the worst {kind} pin and the violators disagree")
        counts[kind] = len(rows)
    return counts


def antennas(text):
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", text)
    if len(nets) != 1 or len(pins) != 1:
        raise ReportError("check_antennas' net and pin counts not found")
    return int(nets[0]), int(pins[0])


def cell_usage(text):
    """(cells, area) without fill and tap cells, from report_cell_usage's type table."""
    rows = {}
    started = False
    for line in text.splitlines():
        if re.match(r"^Cell type report:\s+Count\s+Area$", line):
            started = True
            continue
        if not started or not line.strip():
            continue
        match = re.match(rf"^\s+(\S.*?)\s+(\d+)\s+{NUMBER}$", line)
        if not match:
            raise ReportError(f"unread cell line: {line!r}")
        if match.group(1) in rows:
            raise ReportError(f"cell type '{match.group(1)}' twice")
        rows[match.group(1)] = (int(match.group(2)), float(match.group(3)))
    for name in ("Total", "Fill cell", "Tap cell"):
        if name not in rows:
            raise ReportError(f"no '{name}' row in the cell report")
    parts = [value for name, value in rows.items() if name != "Total"]
    total = rows["Total"]
    if sum(count for count, _ in parts) != total[0] or abs(sum(a for _, a in parts) - total[1]) > 0.05:
        raise ReportError("the cell types do not add up to the total")
    count = total[0] - rows["Fill cell"][0] - rows["Tap cell"][0]
    area = total[1] - rows["Fill cell"][1] - rows["Tap cell"][1]
    if count <= 0:
        raise ReportError("no cells besides fill and tap")
    return count, area


def die_area(text):
    match = re.search(rf"^die area: {NUMBER} {NUMBER} {NUMBER} {NUMBER}$", text, re.M)
    if not match:
        raise ReportError("no die area")
    x0, y0, x1, y1 = (float(v) for v in match.groups())
    if x1 <= x0 or y1 <= y0:
        raise ReportError("an empty die")
    return (x1 - x0) * (y1 - y0)


def drc_count(text):
    """Violations in a check_drc report: a 'violation type' line, its sources and its box each."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise ReportError("a check_drc report cut short")
    for i in range(0, len(lines), 3):
        kind, srcs, box = lines[i:i + 3]
        if not kind.startswith("violation type: ") or not srcs.strip().startswith("srcs:") or \
                not re.match(rf"^\s*bbox = \({NUMBER}, {NUMBER}\) - \({NUMBER}, {NUMBER}\) on Layer \S+$", box):
            raise ReportError(f"unread check_drc entry: {kind!r}")
    return len(lines) // 3


def annotation(text):
    """(annotated, unannotated) pins of report_activity_annotation."""
    vcd = re.search(r"^vcd\s+(\d+)$", text, re.M)
    left = re.search(r"^unannotated\s+(\d+)$", text, re.M)
    if not vcd or not left:
        raise ReportError("no activity annotation counts")
    return int(vcd.group(1)), int(left.group(1))


def total_power(text):
    """Total power in W from report_power's table."""
    if not re.search(r"^\s+Power\s+Power\s+Power\s+Power \(Watts\)$", text, re.M):
        raise ReportError("report_power's table not found")
    rows = re.findall(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+100\.0%$", text, re.M)
    if len(rows) != 1:
        raise ReportError("report_power's total not found")
    internal, switching, leakage, total = (float(v) for v in rows[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise ReportError("report_power's total does not add up")
    return total


def liberty_volts(path):
    match = re.search(r"_(\d)v(\d\d)\.lib$", str(path))
    if not match:
        raise ReportError(f"no supply voltage in the name {path}")
    return int(match.group(1)) + int(match.group(2)) / 100


def flow_liberty(log_text):
    """{corner: file} as the flow's final report read them."""
    found = {}
    for corner, path in re.findall(r"^read_liberty -corner (\S+) (\S+)$", log_text, re.M):
        if corner in found:
            raise ReportError(f"two Liberty files for {corner}")
        found[corner] = path
    if set(found) != set(CORNERS):
        raise ReportError(f"the flow's corners are {sorted(found)}, not {list(CORNERS)}")
    return found


def worst(*values):
    return min(values)


def figures(report_text, drc_text):
    """[(name, value)] of one run of ctrl_report.tcl."""
    parts = sections(report_text)
    out = []
    out.append(("drc_violations", drc_count(drc_text)))
    nets, pins = antennas(section(parts, "antennas"))
    out += [("antenna_net_violations", nets), ("antenna_pin_violations", pins)]
    slack = {}
    for corner in CORNERS:
        counts = limit_violations(section(parts, f"limits {corner}"),
                                  section(parts, f"limit violators {corner}"))
        out += [(f"max_{kind}_violations_{corner}", counts[kind]) for kind in ("slew", "cap", "fanout")]
        for check in ("setup", "hold"):
            slack[check, corner] = worst_slack(section(parts, f"{check} {corner}"))
    for check in ("setup", "hold"):
        out += [(f"{check}_slack_{corner}_ns", slack[check, corner]) for corner in CORNERS]
        out.append((f"{check}_slack_ns", worst(*(slack[check, corner] for corner in CORNERS))))
    cells, area = cell_usage(section(parts, "cells"))
    out += [("cells", cells), ("cell_area_um2", round(area, 2)),
            ("die_area_um2", round(die_area(section(parts, "die")), 2))]
    volts = liberty_volts(TYP_LIB)
    for state in STATES:
        annotated, left = annotation(section(parts, f"activity {state}"))
        if annotated == 0 or left:
            raise ReportError(f"{state}: {left} pins without activity from the VCD")
        power = total_power(section(parts, f"power {state}"))
        out.append((f"vddd_current_{state}_ua", power / volts * 1e6))
    return out


def run(args, log, **kwargs):
    with open(log, "w") as handle:
        done = subprocess.run(args, stdout=handle, stderr=subprocess.STDOUT, **kwargs)
    if done.returncode:
        raise ReportError(f"{args[0]} failed ({done.returncode}); see {log}")
    return Path(log).read_text()


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--build", default=str(ROOT / "build/ctrl"), help="the flow's work folder")
    build = Path(parser.parse_args().build).resolve()
    results = build / "results/sky130hd/ctrl/base"
    flow_log = build / "logs/sky130hd/ctrl/base/6_report.log"
    work = build / "report"
    for path in (results / "6_final.odb", results / "6_final.spef", results / "6_final.v", flow_log):
        if not path.is_file():
            raise ReportError(f"{path} is missing: run make ctrl")
    sources = [ROOT / "rtl/wealdamp_ctrl.sv", *sorted((ROOT / "flow/ctrl").iterdir())]
    if any(src.stat().st_mtime > (results / "6_final.odb").stat().st_mtime for src in sources):
        raise ReportError("the RTL or flow/ctrl changed after the flow ran: run make ctrl")
    libs = flow_liberty(flow_log.read_text())
    work.mkdir(parents=True, exist_ok=True)

    verilog = CELLS / "verilog"
    sim = work / "power_tb.vvp"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(sim),
         str(verilog / "primitives.v"), str(verilog / "sky130_fd_sc_hd.v"),
         str(results / "6_final.v"), str(ROOT / "flow/ctrl_power_tb.v")], work / "iverilog.log")
    vcds = []
    for state in STATES:
        vcd = work / f"{state}.vcd"
        vcd.unlink(missing_ok=True)
        text = run(["vvp", "-n", str(sim), f"+state={state}", f"+vcd={vcd}"], work / f"{state}.log")
        if f"ctrl_power_tb: {state}," not in text or not vcd.is_file():
            raise ReportError(f"the {state} simulation did not finish; see {work / f'{state}.log'}")
        vcds += [state, str(vcd)]

    drc = work / "drc.rpt"
    env = dict(os.environ, CTRL_RESULTS=str(results), CTRL_SDC=str(ROOT / "flow/ctrl/constraint.sdc"),
               CTRL_SLOW_LIB=libs["slow"], CTRL_FAST_LIB=libs["fast"], CTRL_TYP_LIB=str(TYP_LIB),
               CTRL_DRC_FILE=str(drc), CTRL_VCDS=" ".join(vcds))
    report = run(["openroad", "-no_init", "-exit", str(ROOT / "flow/ctrl_report.tcl")],
                 work / "report.log", env=env, cwd=work)
    if not drc.is_file():
        raise ReportError("check_drc wrote no report")
    for name, value in figures(report, drc.read_text()):
        print(f"{name} = {value:.5g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (ReportError, OSError) as error:
        print(f"ctrl_report: ERROR: {error}", file=sys.stderr)
        sys.exit(1)
