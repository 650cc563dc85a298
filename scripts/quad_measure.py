#!/usr/bin/env python3
"""Quadrature error of the four clock outputs and of the tanks, from the waveforms of bench quad."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from edges import (DEFAULT_HYSTERESIS, WaveformError, falling_edges, format_results, read_wrdata,  # noqa: E402
                   rising_edges)

WINDOW_CYCLES = 12
SETTLE_TOLERANCE_DEG = 0.05
STOP_PERIODS = 2
MISSING_EDGE_RATIO = 1.5

# each output against the one that should follow it a quarter period later
PAIRS = (("i", "q"), ("q", "ib"), ("ib", "qb"), ("qb", "i"))
COLUMNS = ("ck_i", "ck_q", "ck_ib", "ck_qb", "di", "dq", "supply")


class MeasureError(ValueError):
    pass


def checked_edges(name, edges, time, cycles):
    """Edges of one clock, refused when too few, a period is missing or the clock stopped."""
    needed = 2 * cycles + 2
    if edges.size < needed:
        raise MeasureError(f"{name}: {edges.size} rising edge(s), need {needed}")
    periods = np.diff(edges[-needed:])
    period = float(np.median(periods))
    if periods.max() > MISSING_EDGE_RATIO * period:
        raise MeasureError(f"{name}: a cycle of {periods.max() * 1e12:.1f} ps against "
                           f"{period * 1e12:.1f} ps, an edge is missing")
    if time[-1] - edges[-1] > STOP_PERIODS * period:
        raise MeasureError(f"{name}: no edge in the last {(time[-1] - edges[-1]) * 1e12:.0f} ps, "
                           "the clock has stopped")
    return edges


def pair_phase(first, second, cycles, skip=0):
    """Mean delay from each edge of first to the next edge of second, in degrees of first's cycle.

    The window holds the given number of first's cycles, ending skip cycles before its
    last complete one. The result lies in [0, 360), so a second clock that leads by 90
    degrees reads 270, never -90.
    """
    end = first.size - 1 - skip
    starts = first[end - cycles:end]
    periods = first[end - cycles + 1:end + 1] - starts
    following = np.searchsorted(second, starts)
    if following[-1] >= second.size:
        raise MeasureError("the second clock of a pair has no edge after the window")
    angle = 2 * np.pi * (second[following] - starts) / periods
    phase = float(np.degrees(np.angle(np.mean(np.exp(1j * angle)))))
    return phase % 360.0


def pair_phases(edges, cycles, skip=0):
    return {f"{a}_{b}": pair_phase(edges[a], edges[b], cycles, skip) for a, b in PAIRS}


def worst_error(phases):
    return max(abs(phase - 90.0) for phase in phases.values())


def output_edges(waveform, cycles, hysteresis):
    time = waveform.time
    threshold = float(np.median(waveform.column("supply"))) / 2
    if threshold <= 0:
        raise MeasureError(f"{waveform.path}: supply column is not positive")
    edges = {}
    for name in ("i", "q", "ib", "qb"):
        found = rising_edges(time, waveform.column(f"ck_{name}"), threshold, hysteresis)
        edges[name] = checked_edges(f"ck_{name}", found, time, cycles)
    return edges


def tank_edges(waveform, cycles, hysteresis):
    time = waveform.time
    di = waveform.column("di")
    dq = waveform.column("dq")
    found = {"i": rising_edges(time, di, 0.0, hysteresis), "q": rising_edges(time, dq, 0.0, hysteresis),
             "ib": falling_edges(time, di, 0.0, hysteresis), "qb": falling_edges(time, dq, 0.0, hysteresis)}
    return {name: checked_edges(f"tank {name}", edges, time, cycles) for name, edges in found.items()}


def output_swings(waveform, edges, cycles):
    """Peak-to-peak swing (V) of each output over the two windows that the phases use."""
    time = waveform.time
    swings = {}
    for name in ("i", "q", "ib", "qb"):
        inside = time >= edges[name][-2 * cycles - 2]
        value = waveform.column(f"ck_{name}")[inside]
        swings[name] = float(value.max() - value.min())
    return swings


def measure(waveform, cycles=WINDOW_CYCLES, tolerance=SETTLE_TOLERANCE_DEG, hysteresis=DEFAULT_HYSTERESIS):
    for name in COLUMNS:
        waveform.column(name)
    outputs = output_edges(waveform, cycles, hysteresis)
    tanks = tank_edges(waveform, cycles, hysteresis)

    # last window against the one before it
    phases = pair_phases(outputs, cycles)
    earlier = pair_phases(outputs, cycles, skip=cycles)
    change = max(abs(phases[key] - earlier[key]) for key in phases)
    if change > tolerance:
        raise MeasureError(f"phases moved by {change:.3f} deg between the last two windows of "
                           f"{cycles} cycles, not settled (tolerance {tolerance} deg)")

    tank_phases = pair_phases(tanks, cycles)
    period = float(np.mean(np.diff(outputs["i"][-cycles - 1:])))
    results = {"quad_error_deg": worst_error(phases)}
    results.update({f"phase_{key}_deg": value for key, value in phases.items()})
    results["tank_quad_error_deg"] = worst_error(tank_phases)
    results.update({f"tank_phase_{key}_deg": value for key, value in tank_phases.items()})
    results["settle_change_deg"] = change

    supply = float(np.median(waveform.column("supply")))
    swings = output_swings(waveform, outputs, cycles)
    results["swing_pct"] = 100 * min(swings.values()) / supply
    results.update({f"swing_{name}_v": value for name, value in swings.items()})
    results["freq_ghz"] = 1e-9 / period
    return results


def build_parser():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", help=f"wrdata file with columns {' '.join(COLUMNS)}")
    parser.add_argument("--cycles", type=int, default=WINDOW_CYCLES,
                        help="cycles in the measuring window and in the settling window before it")
    parser.add_argument("--tolerance", type=float, default=SETTLE_TOLERANCE_DEG,
                        help="largest change of a pair's phase between the two windows (deg)")
    parser.add_argument("--hysteresis", type=float, default=DEFAULT_HYSTERESIS,
                        help="half-width of the edge detector's band (V)")
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    if args.cycles < 1:
        print("quad_measure: --cycles must be at least 1", file=sys.stderr)
        return 1
    try:
        results = measure(read_wrdata(args.waveform), args.cycles, args.tolerance, args.hysteresis)
    except (WaveformError, MeasureError) as error:
        print(f"quad_measure: {error}", file=sys.stderr)
        return 1
    print(format_results(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
