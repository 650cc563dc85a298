"""Figures of the logic's OpenROAD flow, read from its route log, timing reports and SDC."""

import argparse
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None


def route_violations(text):
    """Violations left after the last detailed routing iteration."""
    counts = []
    for line in text.splitlines():
        if "Number of violations" not in line:
            continue
        found = re.search(r"Number of violations\s*=\s*(\d+)\s*\.?\s*$", line)
        if not found:
            raise FlowError(f"unreadable violation count: {line.strip()}")
        counts.append(int(found.group(1)))
    if not counts:
        raise FlowError("no violation count in the route log")
    if "Complete detail routing" not in text:
        raise FlowError("the route log does not reach the end of detailed routing")
    return counts[-1]


def corner_slacks(text):
    """Corner name and worst setup and hold slack (ns) of one timing session."""
    corners = re.findall(r"(?m)^corner\s+(\S+)\s*$", text)
    if len(corners) != 1:
        raise FlowError(f"expected one corner line, found {len(corners)}")
    slacks = {}
    for kind in ("max", "min"):
        lines = re.findall(rf"(?m)^worst slack {kind}\s+(.*?)\s*$", text)
        if len(lines) != 1:
            raise FlowError(f"corner {corners[0]}: expected one 'worst slack {kind}' line, found {len(lines)}")
        if not re.fullmatch(NUMBER, lines[0]):
            raise FlowError(f"corner {corners[0]}: worst slack {kind} is '{lines[0]}', not a number")
        slacks[kind] = float(lines[0])
    return corners[0], slacks["max"], slacks["min"]


def worst_slacks(texts):
    """Worst setup and hold slack over every corner, which must all differ by name."""
    setup = {}
    hold = {}
    for text in texts:
        corner, corner_setup, corner_hold = corner_slacks(text)
        if corner in setup:
            raise FlowError(f"corner {corner} reported twice")
        setup[corner] = corner_setup
        hold[corner] = corner_hold
    if len(setup) < 2:
        raise FlowError(f"need the slow and the fast corner, got {sorted(setup)}")
    return min(setup.values()), min(hold.values())


def derate_percent(sdc):
    """Smallest on-chip derate in the SDC, early or late, in percent."""
    early = []
    late = []
    for line in re.sub(r"\\\n", " ", sdc).splitlines():
        words = line.split(";#", 1)[0].split()
        if not words or words[0] != "set_timing_derate":
            continue
        values = [word for word in words[1:] if not word.startswith("-")]
        if not values or not re.fullmatch(NUMBER, values[0]):
            raise FlowError(f"set_timing_derate without a plain factor: {line.strip()}")
        sides = [word for word in words if word in ("-early", "-late")]
        if len(sides) != 1:
            raise FlowError(f"set_timing_derate needs exactly one of -early and -late: {line.strip()}")
        (early if sides[0] == "-early" else late).append(float(values[0]))
    if not early or not late:
        raise FlowError("the SDC must set both an early and a late derate")
    spread = [1.0 - factor for factor in early] + [factor - 1.0 for factor in late]
    return 100.0 * min(spread)


def figures(route_log, timing_reports, sdc):
    setup, hold = worst_slacks([read(path) for path in timing_reports])
    return {
        "route_violations": route_violations(read(route_log)),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "derate_pct": derate_percent(read(sdc)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--timing", nargs="+", required=True, help="one report per corner")
    parser.add_argument("--sdc", required=True)
    args = parser.parse_args(argv)
    try:
        values = figures(args.route_log, args.timing, args.sdc)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {values['route_violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"derate_pct = {values['derate_pct']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
