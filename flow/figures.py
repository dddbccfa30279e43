"""Flow figures from the timing logs and the violation reports."""

import argparse
import math
import re
import sys
import xml.etree.ElementTree as ET
from pathlib import Path


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def one_figure(text, name, path):
    found = re.findall(rf"^{name} (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{path}: expected one '{name}' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise ReportError(f"{path}: '{name}' is not a number: {found[0]}") from None
    # Refuse an unconstrained design's infinite slack
    if not math.isfinite(value) or abs(value) > 1e6:
        raise ReportError(f"{path}: '{name}' is {found[0]}, no constrained path")
    return value


def corner_slacks(path):
    text = read(path)
    if not re.search(r"^sta done$", text, re.MULTILINE):
        raise ReportError(f"{path}: the timing run did not finish")
    if not re.search(r"^clocks 2$", text, re.MULTILINE):
        raise ReportError(f"{path}: tclk and comp_clk are not both defined")
    setup = one_figure(text, "setup_slack", path)
    hold = one_figure(text, "hold_slack", path)
    # Check each figure against the worst path that the report lists
    for name, value, section in (("setup", setup, r"^setup paths$(.*)^hold paths$"),
                                 ("hold", hold, r"^hold paths$(.*)^end of paths$")):
        found = re.search(section, text, re.MULTILINE | re.DOTALL)
        slacks = re.findall(r"^\s*(-?[0-9.]+)\s+slack \((?:MET|VIOLATED)\)", found.group(1),
                            re.MULTILINE) if found else []
        if not slacks:
            raise ReportError(f"{path}: no {name} path listed")
        if abs(min(float(slack) for slack in slacks) - value) > 0.002:
            raise ReportError(f"{path}: {name} slack {value} is not the worst listed path's")
    return setup, hold


def last_count(text, pattern, path, what):
    # Read the last line of the kind, so a garbled final count fails
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise ReportError(f"{path}: no {what} count")
    count = found[-1].strip()
    if not re.fullmatch(r"\d+", count):
        raise ReportError(f"{path}: the last {what} count is '{count}'")
    return int(count)


def route_violations(log_path, rpt_path):
    log = read(log_path)
    rpt = read(rpt_path)
    drc = last_count(log, r"Number of violations =(.*)\.$", log_path, "detailed route")
    listed = len(re.findall(r"violation type:", rpt))
    # Cross-check the log against the router's own list
    if listed != drc:
        raise ReportError(f"{rpt_path} lists {listed} violations, the log says {drc}")
    nets = last_count(log, r"Found(.*)net violations\.$", log_path, "antenna net")
    pins = last_count(log, r"Found(.*)pin violations\.$", log_path, "antenna pin")
    return drc, nets + pins


def klayout_violations(path):
    text = read(path)
    try:
        root = ET.fromstring(text)
    except ET.ParseError as error:
        raise ReportError(f"{path}: not a report database ({error})") from None
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise ReportError(f"{path}: no categories or items")
    # A deck that checked no rule is no pass
    if not categories.findall("category"):
        raise ReportError(f"{path}: the deck checked no rule")
    return len(items.findall("item"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sta", nargs="+", required=True, metavar="CORNER=LOG")
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--route-drc", required=True)
    parser.add_argument("--klayout", required=True)
    args = parser.parse_args(argv)

    try:
        # Take the worst slack over the corners
        setup = []
        hold = []
        for entry in args.sta:
            corner, sep, path = entry.partition("=")
            if not sep or not corner or not path:
                raise ReportError(f"--sta wants CORNER=LOG, got {entry}")
            s, h = corner_slacks(path)
            print(f"figures: {corner} setup slack {s:.3f} ns, hold slack {h:.3f} ns")
            setup.append(s)
            hold.append(h)

        # Add the routing, antenna and GDS violations
        drc, antenna = route_violations(args.route_log, args.route_drc)
        gds = klayout_violations(args.klayout)
        print(f"figures: {drc} routing, {antenna} antenna and {gds} KLayout DRC violations")
    except ReportError as error:
        print(f"figures: error: {error}")
        return 1

    print(f"setup_slack_ns = {min(setup):.3f}")
    print(f"hold_slack_ns = {min(hold):.3f}")
    print(f"violations = {drc + antenna + gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
