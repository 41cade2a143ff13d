import argparse
import math
import re
import sys
import xml.etree.ElementTree as ElementTree

LINE = re.compile(r"(\w+) = (\S+)")

# OpenSTA reports a path-free check as a slack of about 1e30
UNCONSTRAINED_NS = 1e6


class ReportError(Exception):
    pass


def read_values(path, names):
    try:
        with open(path) as report:
            lines = report.read().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None

    values = {}
    for number, line in enumerate(lines, 1):
        match = LINE.fullmatch(line.strip())
        if not match or match.group(1) not in names or match.group(1) in values:
            raise ReportError(f"{path}:{number}: unexpected line {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ReportError(f"{path}:{number}: not a number: {line!r}") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}:{number}: not a finite number: {line!r}")
        values[match.group(1)] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise ReportError(f"{path}: missing {', '.join(missing)}")
    return values


def count(values, name):
    value = values[name]
    if value < 0 or not value.is_integer():
        raise ReportError(f"{name} = {value} is not a count")
    return int(value)


def worst_slack(values):
    for name in ("setup_ns", "hold_ns"):
        if abs(values[name]) >= UNCONSTRAINED_NS:
            raise ReportError(f"{name} = {values[name]}: no constrained path")
    return min(values["setup_ns"], values["hold_ns"])


def drc_items(path):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ReportError(f"{path}: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"{path}: not a KLayout report database")
    return len(items.findall("item"))


def figures(violations_path, drc_path, slow_path, fast_path):
    found = read_values(violations_path, ("routing_drc", "antenna_nets", "cells", "area_um2"))
    routing = count(found, "routing_drc")
    antenna = count(found, "antenna_nets")
    drc = drc_items(drc_path)
    slow = read_values(slow_path, ("setup_ns", "hold_ns"))
    fast = read_values(fast_path, ("setup_ns", "hold_ns"))

    summary = (
        f"routing DRC {routing}, antenna nets {antenna}, KLayout DRC {drc}; "
        f"{count(found, 'cells')} cells, {found['area_um2']:.1f} um2; "
        f"slow setup {slow['setup_ns']:.3f} ns hold {slow['hold_ns']:.3f} ns; "
        f"fast setup {fast['setup_ns']:.3f} ns hold {fast['hold_ns']:.3f} ns"
    )
    return {
        "violations": routing + antenna + drc,
        "slack_slow_ns": worst_slack(slow),
        "slack_fast_ns": worst_slack(fast),
    }, summary


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the logic's flow run")
    parser.add_argument("violations", help="routing DRC and antenna counts from violations.tcl")
    parser.add_argument("drc", help="KLayout report database of the final GDS")
    parser.add_argument("slow", help="slacks at the slow corner from slack.tcl")
    parser.add_argument("fast", help="slacks at the fast corner from slack.tcl")
    args = parser.parse_args(argv)

    try:
        found, summary = figures(args.violations, args.drc, args.slow, args.fast)
    except ReportError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1

    print(f"violations = {found['violations']}")
    print(f"slack_slow_ns = {found['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {found['slack_fast_ns']:.4f}")
    print(f"flow: {summary}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
