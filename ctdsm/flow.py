"""Figures of cal_sar's OpenROAD flow from its reports: python3 -m ctdsm.flow (see --help)."""

import argparse
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
TIME_UNITS_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}


class FlowError(Exception):
    pass


def read(path, what):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{what} is missing ({path})")
    return path.read_text(errors="replace")


def time_unit_ns(text):
    """Time unit of an OpenSTA report, from the report_units lines at its head, in ns."""
    match = re.search(r"^\s*time\s+(\d+(?:\.\d+)?)?\s*(fs|ps|ns|us)\s*$", text, re.MULTILINE)
    if not match:
        raise FlowError("the timing report gives no time unit (report_units)")
    return float(match.group(1) or 1) * TIME_UNITS_NS[match.group(2)]


def worst_slack(text, path_type):
    """Worst slack in ns of a report_checks report whose paths are all of path_type (max or min)."""
    if "No paths found" in text:
        raise FlowError("the timing report found no paths")
    types = re.findall(r"^Path Type:\s*(\S+)", text, re.MULTILINE)
    if not types:
        raise FlowError("the timing report holds no path")
    if set(types) != {path_type}:
        raise FlowError(f"the timing report holds {', '.join(sorted(set(types)))} paths, not {path_type}")
    slacks = re.findall(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", text, re.MULTILINE)
    if len(slacks) != len(types):
        raise FlowError(f"the timing report holds {len(types)} paths but {len(slacks)} slack lines")
    unit = time_unit_ns(text)
    values = []
    for number, verdict in slacks:
        try:
            value = float(number)
        except ValueError:
            raise FlowError(f"slack {number!r} is not a number") from None
        # OpenSTA calls a slack of exactly zero met
        if (verdict == "MET") != (value >= 0):
            raise FlowError(f"slack {number} is marked {verdict}")
        values.append(value * unit)
    return min(values)


def setup_check(text, corner):
    """check_setup prints nothing when every endpoint is constrained and every clock reaches its registers."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if lines:
        raise FlowError(f"check_setup at the {corner} corner reports: {lines[0]}")


def route_violations(report, log):
    """Markers in the detailed router's final DRC report, checked against its log's last count."""
    markers = 0
    for line in report.splitlines():
        line = line.strip()
        if line.startswith("violation type:"):
            markers += 1
        elif line and not line.startswith(("srcs:", "bbox =", "comment:")):
            raise FlowError(f"the router's DRC report has a line that it does not write: {line!r}")
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("the router's log gives no count of violations")
    if int(counts[-1]) != markers:
        raise FlowError(f"the router's log ends on {counts[-1]} violations, its DRC report holds {markers}")
    return markers


def antenna_violations(log):
    """Nets that break the antenna rules in the router's last check_antennas."""
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", log)
    if not counts:
        raise FlowError("the router's log holds no antenna check")
    return int(counts[-1])


def layout_markers(text):
    """Markers of a KLayout report database, by rule."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"the DRC report is not a KLayout report database: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or root.find("categories") is None or items is None:
        raise FlowError("the DRC report is not a KLayout report database")
    rules = {}
    for item in items.findall("item"):
        category = item.find("category")
        if category is None or not category.text:
            raise FlowError("a DRC marker names no rule")
        rule = category.text.strip("'")
        multiplicity = item.findtext("multiplicity", "1")
        if not multiplicity.isdigit() or int(multiplicity) < 1:
            raise FlowError(f"a {rule} marker has a multiplicity of {multiplicity!r}")
        rules[rule] = rules.get(rule, 0) + int(multiplicity)
    return rules


def design_figures(text):
    """Cell count and die area in um2 from the timing script's design report."""
    cells = re.search(r"^cells (\d+)$", text, re.MULTILINE)
    die = re.search(r"^die_um (\d+(?:\.\d+)?) (\d+(?:\.\d+)?)$", text, re.MULTILINE)
    if not cells or not die:
        raise FlowError("the design report gives no cell count or die size")
    return int(cells.group(1)), float(die.group(1)) * float(die.group(2))


def figures(route_report, route_log, timing, drc):
    timing = Path(timing)
    values = {}
    for corner in CORNERS:
        setup_check(read(timing / corner / "check.rpt", f"check_setup's report at the {corner} corner"), corner)
        for check, path_type in (("setup", "max"), ("hold", "min")):
            text = read(timing / corner / f"{check}.rpt", f"the {check} report at the {corner} corner")
            values[f"{check}_slack_{corner}_ns"] = worst_slack(text, path_type)
    values["setup_slack_ns"] = min(values[f"setup_slack_{corner}_ns"] for corner in CORNERS)
    values["hold_slack_ns"] = min(values[f"hold_slack_{corner}_ns"] for corner in CORNERS)

    log = read(route_log, "the detailed router's log")
    values["route_markers"] = route_violations(read(route_report, "the router's DRC report"), log)
    values["antenna_nets"] = antenna_violations(log)
    rules = layout_markers(read(drc, "the DRC report of the GDS"))
    values["gds_markers"] = sum(rules.values())
    values["violations"] = values["route_markers"] + values["antenna_nets"] + values["gds_markers"]

    cells, area = design_figures(read(timing / CORNERS[0] / "design.rpt", "the design report"))
    values["cells"] = cells
    values["die_area_um2"] = area
    return values, rules


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ctdsm.flow")
    parser.add_argument("--route-report", required=True, help="the detailed router's final DRC report")
    parser.add_argument("--route-log", required=True, help="the detailed routing step's log")
    parser.add_argument("--timing", required=True, help="folder with slow/ and fast/ from timing.tcl")
    parser.add_argument("--drc", required=True, help="KLayout report database of the GDS")
    arguments = parser.parse_args(argv)
    try:
        values, rules = figures(arguments.route_report, arguments.route_log, arguments.timing, arguments.drc)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    for rule, count in sorted(rules.items()):
        print(f"drc marker {rule}: {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
