#!/usr/bin/env python3
"""Quadrature error of the four clock outputs and of the tanks, the swing and duty cycle of each
output, and the delay change of each output on the supply step at the end of the run, from the
waveforms of bench quad."""

import argparse
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from edges import (DEFAULT_HYSTERESIS, Waveform, WaveformError, falling_edges, format_results,  # noqa: E402
                   read_wrdata, rising_edges)

WINDOW_CYCLES = 12
SETTLE_TOLERANCE_DEG = 0.05
STOP_PERIODS = 2
MISSING_EDGE_RATIO = 1.5

# supply step
MIN_STEP = 1e-3
STEP_TOLERANCE = 0.05
MAX_STEP_EDGE = 100e-12
STEP_SETTLE = 0.5e-9
DELAY_CYCLES = 4
MAX_DELAY_SPREAD = 0.1

# each output against the one that should follow it a quarter period later
PAIRS = (("i", "q"), ("q", "ib"), ("ib", "qb"), ("qb", "i"))
COLUMNS = ("ck_i", "ck_q", "ck_ib", "ck_qb", "di", "dq", "supply")

# tank crossing that each output follows
TANK_CROSSINGS = {"i": ("di", rising_edges), "q": ("dq", rising_edges),
                  "ib": ("di", falling_edges), "qb": ("dq", falling_edges)}


class MeasureError(ValueError):
    pass


# first sample off the starting supply, edge start and end (s), supply either side (V)
SupplyStep = namedtuple("SupplyStep", "first_moved start end before after")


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


def mid_supply(waveform):
    threshold = float(np.median(waveform.column("supply"))) / 2
    if threshold <= 0:
        raise MeasureError(f"{waveform.path}: supply column is not positive")
    return threshold


def output_edges(waveform, cycles, hysteresis):
    time = waveform.time
    threshold = mid_supply(waveform)
    edges = {}
    for name in ("i", "q", "ib", "qb"):
        found = rising_edges(time, waveform.column(f"ck_{name}"), threshold, hysteresis)
        edges[name] = checked_edges(f"ck_{name}", found, time, cycles)
    return edges


def tank_edges(waveform, cycles, hysteresis):
    time = waveform.time
    found = {name: edges(time, waveform.column(tank), 0.0, hysteresis)
             for name, (tank, edges) in TANK_CROSSINGS.items()}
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


def output_duties(waveform, edges, cycles, hysteresis):
    """Share of each output's cycle (%) spent above half the supply, over the window of the phases."""
    time = waveform.time
    threshold = mid_supply(waveform)
    duties = {}
    for name in ("i", "q", "ib", "qb"):
        rises = edges[name][-cycles - 1:]
        falls = falling_edges(time, waveform.column(f"ck_{name}"), threshold, hysteresis)
        falls = falls[(falls > rises[0]) & (falls < rises[-1])]
        counts = np.bincount(np.searchsorted(rises, falls) - 1, minlength=cycles)
        if np.any(counts != 1):
            raise MeasureError(f"ck_{name}: {int(counts.min())} to {int(counts.max())} falling edge(s) in a cycle "
                               "of the window, need exactly one")
        duties[name] = 100 * float(np.sum(falls - rises[:-1])) / float(rises[-1] - rises[0])
    return duties


def supply_step(waveform):
    """The one supply step of the run.

    The supply must hold its first value up to a single monotonic edge and its last value
    from the end of that edge on.
    """
    time = waveform.time
    supply = waveform.column("supply")
    before, after = float(supply[0]), float(supply[-1])
    size = after - before
    if abs(size) < MIN_STEP:
        raise MeasureError(f"{waveform.path}: the supply moves by {size * 1e3:.3f} mV over the run, "
                           f"no supply step (need at least {MIN_STEP * 1e3:.0f} mV)")

    band = STEP_TOLERANCE * abs(size)
    leave = int(np.flatnonzero(np.abs(supply - before) > band)[0])
    arrive = int(np.flatnonzero(np.abs(supply - after) > band)[-1]) + 1
    edge = supply[leave - 1:arrive + 1]
    if np.any(np.sign(size) * np.diff(edge) < 0):
        raise MeasureError(f"{waveform.path}: the supply turns back between {time[leave - 1] * 1e9:.3f} and "
                           f"{time[arrive] * 1e9:.3f} ns, not a single step")
    if time[arrive] - time[leave - 1] > MAX_STEP_EDGE:
        raise MeasureError(f"{waveform.path}: the supply takes {(time[arrive] - time[leave - 1]) * 1e12:.0f} ps "
                           f"to step, more than {MAX_STEP_EDGE * 1e12:.0f} ps")
    return SupplyStep(leave, float(time[leave - 1]), float(time[arrive]), before, after)


def output_delays(waveform, hysteresis):
    """Each output's tank crossings and the delay from each to the output's next rising crossing
    of half the local supply, in s."""
    time = waveform.time
    half = waveform.column("supply") / 2
    delays = {}
    for name, (tank, edges) in TANK_CROSSINGS.items():
        starts = edges(time, waveform.column(tank), 0.0, hysteresis)
        ends = rising_edges(time, waveform.column(f"ck_{name}") - half, 0.0, hysteresis)
        following = np.searchsorted(ends, starts)
        paired = following < ends.size
        delays[name] = (starts[paired], ends[following[paired]] - starts[paired])
    return delays


def window_delay(name, delays, period):
    spread = float(delays.max() - delays.min())
    if spread > MAX_DELAY_SPREAD * period:
        raise MeasureError(f"ck_{name}: delay spreads by {spread * 1e12:.1f} ps in a window, an edge is missing")
    return float(delays.mean())


def step_sensitivity(waveform, step, hysteresis):
    """Delay change of each output on the supply step, in ps/mV, and its delay before the step (ps)."""
    change_mv = (step.after - step.before) * 1e3
    results = {"supply_step_mv": change_mv}
    sensitivity = {}
    for name, (starts, delays) in output_delays(waveform, hysteresis).items():
        period = float(np.median(np.diff(starts)))
        late = starts >= step.end + STEP_SETTLE
        count = int(late.sum())
        if count < DELAY_CYCLES:
            raise MeasureError(f"ck_{name}: {count} cycle(s) from {STEP_SETTLE * 1e9:.1f} ns after the supply "
                               f"step to the end of the run, need {DELAY_CYCLES}")
        early = np.flatnonzero(starts + delays <= step.start)[-DELAY_CYCLES:]
        if early.size < DELAY_CYCLES:
            raise MeasureError(f"ck_{name}: {early.size} cycle(s) before the supply step, need {DELAY_CYCLES}")
        settled = window_delay(name, delays[early], period)
        stepped = window_delay(name, delays[late], period)
        results[f"delay_{name}_ps"] = settled * 1e12
        sensitivity[name] = (stepped - settled) * 1e12 / change_mv
    results.update({f"supply_ps_per_mv_{name}": value for name, value in sensitivity.items()})
    results["supply_ps_per_mv"] = max(sensitivity.values(), key=abs)
    return results


def quadrature(waveform, cycles, tolerance, hysteresis):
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
    duties = output_duties(waveform, outputs, cycles, hysteresis)
    results.update({f"duty_{name}_pct": value for name, value in duties.items()})
    results["freq_ghz"] = 1e-9 / period
    return results


def measure(waveform, cycles=WINDOW_CYCLES, tolerance=SETTLE_TOLERANCE_DEG, hysteresis=DEFAULT_HYSTERESIS):
    for name in COLUMNS:
        waveform.column(name)
    step = supply_step(waveform)

    # phases and swing from the run up to the step
    before_step = Waveform(waveform.path, waveform.names, waveform.data[:step.first_moved])
    results = quadrature(before_step, cycles, tolerance, hysteresis)
    results.update(step_sensitivity(waveform, step, hysteresis))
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
