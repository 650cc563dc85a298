"""Figures of the logic's OpenROAD flow, read from its route log and the timing session of each corner."""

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


def single(text, pattern, what):
    """The one number that pattern's group captures in text."""
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise FlowError(f"expected one {what} line, found {len(found)}")
    if not re.fullmatch(NUMBER, found[0]):
        raise FlowError(f"{what} is '{found[0]}', not a number")
    return float(found[0])


def corner_size(text):
    """Cells without fill, tap and decap cells, and flip-flops."""
    cells = single(text, r"^cells\s+(\S+)\s*$", "cells")
    flip_flops = single(text, r"^flip_flops\s+(\S+)\s*$", "flip_flops")
    if not cells.is_integer() or not flip_flops.is_integer() or not 0 < flip_flops <= cells:
        raise FlowError(f"{flip_flops:g} flip-flops in {cells:g} cells")
    return int(cells), int(flip_flops)


def corner_power_mw(text):
    """Total power (mW) from the Total row of report_power, which the last column puts at 100 %."""
    rows = re.findall(r"^Total((?:\s+\S+){4})\s+100\.0%\s*$", text, re.M)
    if len(rows) != 1:
        raise FlowError(f"expected one Total row of report_power, found {len(rows)}")
    values = rows[0].split()
    if not all(re.fullmatch(NUMBER, value) for value in values):
        raise FlowError(f"unreadable Total row: {' '.join(values)}")
    internal, switching, leakage, total = map(float, values)
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise FlowError(f"Total row does not add up: {' '.join(values)}")
    return 1e3 * total


def corner_derate_percent(text):
    """Smaller of the measured late and early derates of one session, in percent."""
    late = single(text, r"^derate late\s+(\S+)(?:\s+at\s+\S+)?\s*$", "derate late")
    early = single(text, r"^derate early\s+(\S+)(?:\s+at\s+\S+)?\s*$", "derate early")
    return 100.0 * min(late - 1.0, 1.0 - early)


def figures(route_log, timing_reports):
    texts = [read(path) for path in timing_reports]
    setup, hold = worst_slacks(texts)
    values = {
        "route_violations": route_violations(read(route_log)),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "derate_pct": min(corner_derate_percent(text) for text in texts),
    }
    sizes = {corner_size(text) for text in texts}
    if len(sizes) != 1:
        raise FlowError(f"the corners count different cells: {sorted(sizes)}")
    values["cells"], values["flip_flops"] = sizes.pop()
    for text in texts:
        corner, _, _ = corner_slacks(text)
        values[f"power_{corner}_mw"] = corner_power_mw(text)
    for corner in ("slow", "fast"):
        if f"power_{corner}_mw" not in values:
            raise FlowError(f"no {corner} corner")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--timing", nargs="+", required=True, help="one report per corner")
    args = parser.parse_args(argv)
    try:
        values = figures(args.route_log, args.timing)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {values['route_violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"derate_pct = {values['derate_pct']:.2f}")
    print(f"cells = {values['cells']}")
    print(f"flip_flops = {values['flip_flops']}")
    print(f"power_slow_mw = {values['power_slow_mw']:.3f}")
    print(f"power_fast_mw = {values['power_fast_mw']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
