#!/usr/bin/env python3
"""Figures of the calibration logic's flow: violations and the worst slack at the slow and fast corners."""
import argparse
import re
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

CORNERS = ("slow", "fast")
NUMBER = r"-?\d+(?:\.\d+)?"


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def routing_violations(drc_report, route_log):
    """Violations in the detailed router's report, which must agree with its last count in the log."""
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if not counts:
        raise ReportError("route log: no count of violations (DRT-0199)")
    if int(counts[-1]) != listed:
        raise ReportError(f"route: the log counts {counts[-1]} violations, the report lists {listed}")
    return listed


def layout_drc_items(lyrdb):
    """Markers in KLayout's report database of the kit's DRC deck on the final GDS."""
    try:
        root = ET.fromstring(lyrdb)
    except ET.ParseError as error:
        raise ReportError(f"layout DRC report: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError("layout DRC report: not a KLayout report database with items")
    return len(items.findall("item"))


def sections(check_log):
    """The check log cut at its '== name' lines; a log without '== end' was cut short."""
    found = {}
    name = None
    for line in check_log.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in found:
                raise ReportError(f"check log: section '{name}' twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    if "end" not in found:
        raise ReportError("check log: no '== end' line, the checks did not finish")
    return found


def section(found, name):
    if name not in found:
        raise ReportError(f"check log: no section '{name}'")
    return found[name]


def worst_slack(lines, name):
    """Least slack of a slack_only table (one row a path group)."""
    slacks = []
    table = False
    for line in lines:
        if re.match(r"^-+$", line.strip()):
            table = True
            continue
        if not table or not line.strip():
            continue
        match = re.match(rf"^(\S.*?)\s+({NUMBER})$", line.strip())
        if not match:
            raise ReportError(f"{name}: unreadable row '{line.strip()}'")
        slacks.append(float(match.group(2)))
    if not slacks:
        raise ReportError(f"{name}: no slack")
    return min(slacks)


def count_warnings(lines):
    return sum(1 for line in lines if line.startswith("Warning:"))


def count_violated(lines):
    return sum(1 for line in lines if line.rstrip().endswith("(VIOLATED)"))


def antenna_nets(lines):
    text = "\n".join(lines)
    nets = re.findall(r"ANT-0002\] Found (\d+) net violations", text)
    pins = re.findall(r"ANT-0001\] Found (\d+) pin violations", text)
    if len(nets) != 1 or len(pins) != 1:
        raise ReportError("antennas: no single count of net and pin violations")
    return int(nets[0])


def figures(drc_report, route_log, lyrdb, check_log):
    found = sections(check_log)
    counts = {
        "routing": routing_violations(drc_report, route_log),
        "layout DRC": layout_drc_items(lyrdb),
        "antenna nets": antenna_nets(section(found, "antennas")),
        "check_setup": count_warnings(section(found, "check_setup")),
        "electrical": sum(count_violated(section(found, f"electrical {c}")) for c in CORNERS),
    }
    slack = {(c, kind): worst_slack(section(found, f"timing {c} {kind}"), f"timing {c} {kind}")
             for c in CORNERS for kind in ("max", "min")}
    return counts, slack


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc", required=True, help="detailed router's violation report")
    parser.add_argument("--route-log", required=True, help="detailed router's log")
    parser.add_argument("--layout-drc", required=True, help="KLayout's DRC report database (lyrdb)")
    parser.add_argument("--check", required=True, help="log of flow/check.tcl")
    args = parser.parse_args()
    try:
        counts, slack = figures(read(args.drc), read(args.route_log), read(args.layout_drc),
                                read(args.check))
    except ReportError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1

    print("# violations: " + ", ".join(f"{name} {n}" for name, n in counts.items()))
    for c in CORNERS:
        print(f"# {c}: setup {slack[c, 'max']:.2f} ns, hold {slack[c, 'min']:.2f} ns")
    print(f"violations = {sum(counts.values())}")
    print(f"setup_slack_ns = {min(slack[c, 'max'] for c in CORNERS):.2f}")
    print(f"hold_slack_ns = {min(slack[c, 'min'] for c in CORNERS):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
