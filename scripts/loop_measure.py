#!/usr/bin/env python3
"""Lock, divide ratio and correction sign from loop waveforms written by wrdata."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from edges import (DEFAULT_HYSTERESIS, WaveformError, format_results, differential_crossings,  # noqa: E402
                   read_wrdata, rising_edges)

LAST_CYCLES = 10
MIN_FEEDBACK_CYCLES = 3


class MeasureError(ValueError):
    pass


def reference_period(ref_edges):
    if ref_edges.size < 2:
        raise MeasureError(f"{ref_edges.size} reference edge(s), need at least two")
    return float(np.median(np.diff(ref_edges)))


def pair_edges(ref_edges, fb_edges, end_time):
    """Pair each reference edge with the nearest feedback edge.

    Returns the paired reference times and the offsets t_fb - t_ref, from the
    first reference edge that has a feedback edge within half a period. Edges
    left unpaired after that are an error unless they lie within half a period
    of the end of the file.
    """
    period = reference_period(ref_edges)
    half = period / 2
    if fb_edges.size == 0:
        raise MeasureError("no feedback edges")

    after = np.clip(np.searchsorted(fb_edges, ref_edges), 0, fb_edges.size - 1)
    before = np.clip(after - 1, 0, fb_edges.size - 1)
    nearer = np.where(np.abs(fb_edges[before] - ref_edges) <= np.abs(fb_edges[after] - ref_edges),
                      before, after)
    offsets = fb_edges[nearer] - ref_edges
    paired = np.abs(offsets) < half
    if not paired.any():
        raise MeasureError("no feedback edge within half a reference period of any reference edge")

    first = int(np.argmax(paired))
    near_end = ref_edges > end_time - half
    for k in range(first, ref_edges.size):
        if not paired[k] and not near_end[k]:
            raise MeasureError(f"reference edge at {ref_edges[k] * 1e9:.3f} ns has no feedback "
                               "edge within half a period")
    keep = np.arange(first, ref_edges.size)[paired[first:]]

    used = np.zeros(fb_edges.size, dtype=bool)
    used[nearer[keep]] = True
    for j in np.flatnonzero(~used):
        if ref_edges[first] < fb_edges[j] <= end_time - half:
            raise MeasureError(f"feedback edge at {fb_edges[j] * 1e9:.3f} ns has no reference "
                               "edge within half a period")

    return ref_edges[keep], offsets[keep]


def reference_offsets(waveform, ref, fb, threshold, hysteresis=DEFAULT_HYSTERESIS):
    time = waveform.time
    ref_edges = rising_edges(time, waveform.column(ref), threshold, hysteresis)
    fb_edges = rising_edges(time, waveform.column(fb), threshold, hysteresis)
    return pair_edges(ref_edges, fb_edges, time[-1])


def measure_lock(waveform, ref, fb, threshold, hysteresis=DEFAULT_HYSTERESIS):
    ref_times, offsets = reference_offsets(waveform, ref, fb, threshold, hysteresis)
    if offsets.size < LAST_CYCLES:
        raise MeasureError(f"{offsets.size} compared reference cycles, need at least {LAST_CYCLES}")
    last = offsets[-LAST_CYCLES:]
    return {
        "start_error_ps": abs(offsets[0]) * 1e12,
        "lock_error_ps": float(np.max(np.abs(last))) * 1e12,
        "final_offset_ps": float(np.mean(last)) * 1e12,
        "compared_cycles": int(offsets.size),
    }


def measure_count(waveform, fb, threshold, vco_p, vco_n, hysteresis=DEFAULT_HYSTERESIS,
                  nominal=32, ref=None):
    """VCO cycles in each feedback cycle.

    With REF the count starts at the feedback edge nearest the first reference edge, so
    feedback cycles from a free-running start before the reference are left out.
    """
    time = waveform.time
    fb_edges = rising_edges(time, waveform.column(fb), threshold, hysteresis)
    if ref is not None:
        ref_edges = rising_edges(time, waveform.column(ref), threshold, hysteresis)
        if ref_edges.size == 0:
            raise MeasureError("no reference edge")
        if fb_edges.size == 0:
            raise MeasureError("no feedback edges")
        start = fb_edges[np.argmin(np.abs(fb_edges - ref_edges[0]))]
        fb_edges = fb_edges[fb_edges >= start]
    vco_edges = differential_crossings(time, waveform.column(vco_p), waveform.column(vco_n),
                                       hysteresis)
    if vco_edges.size < 2:
        raise MeasureError(f"{vco_edges.size} VCO edge(s) in the file")
    inside = fb_edges[fb_edges > vco_edges[0]]
    if inside.size == 0:
        raise MeasureError("no feedback edge after the first VCO edge")

    # count between points half a VCO period away from the VCO edges, so a divider
    # delay close to a whole VCO period doesn't split the count into 31 and 33
    vco_period = float(np.median(np.diff(vco_edges)))
    previous = vco_edges[np.searchsorted(vco_edges, inside, side="right") - 1]
    angle = np.angle(np.mean(np.exp(2j * np.pi * (inside - previous) / vco_period)))
    bounds = fb_edges - (angle / (2 * np.pi) - 0.5) * vco_period
    bounds = bounds[(bounds >= vco_edges[0]) & (bounds <= vco_edges[-1])]

    cycles = bounds.size - 1
    if cycles < MIN_FEEDBACK_CYCLES:
        raise MeasureError(f"{max(cycles, 0)} complete feedback cycles, "
                           f"need at least {MIN_FEEDBACK_CYCLES}")
    counts = np.diff(np.searchsorted(vco_edges, bounds, side="right"))
    worst = int(counts[np.argmax(np.abs(counts - nominal))])
    return {
        "divide_ratio": worst,
        "divide_ratio_min": int(counts.min()),
        "divide_ratio_max": int(counts.max()),
        "feedback_cycles": int(cycles),
    }


def _run_summary(path, ref, fb, threshold, charge, hysteresis):
    waveform = read_wrdata(path)
    ref_times, offsets = reference_offsets(waveform, ref, fb, threshold, hysteresis)
    proxy = waveform.column(charge)
    return ref_times, offsets, float(proxy[-1] - proxy[0])


def _shift_against_base(name, base, shifted):
    base_times, base_offsets, base_charge = base
    times, offsets, charge = shifted
    half = reference_period(base_times) / 2
    if times.size < 2:
        raise MeasureError(f"{name}: fewer than two compared reference cycles")

    index = np.clip(np.searchsorted(times, base_times), 1, times.size - 1)
    index = np.where(np.abs(times[index - 1] - base_times) < np.abs(times[index] - base_times),
                     index - 1, index)
    common = np.abs(times[index] - base_times) < half
    if common.sum() < 2:
        raise MeasureError(f"{name}: fewer than two reference cycles in common with BASE")

    shift = float(np.median(times[index[common]] - base_times[common]))
    difference = offsets[index[common]] - base_offsets[common]
    return shift, difference[0], difference[-1], charge - base_charge


def measure_correction(base_path, plus_path, minus_path, ref, fb, threshold, charge,
                       hysteresis=DEFAULT_HYSTERESIS):
    base = _run_summary(base_path, ref, fb, threshold, charge, hysteresis)
    plus = _run_summary(plus_path, ref, fb, threshold, charge, hysteresis)
    minus = _run_summary(minus_path, ref, fb, threshold, charge, hysteresis)

    plus_shift, plus_first, plus_last, plus_charge = _shift_against_base("PLUS", base, plus)
    minus_shift, minus_first, minus_last, minus_charge = _shift_against_base("MINUS", base, minus)

    # a swapped pair of files would pass both tests below, so the order is checked here
    if not plus_shift > 0:
        raise MeasureError(f"PLUS reference is not later than BASE (shift {plus_shift * 1e12:.3f} ps)")
    if not minus_shift < 0:
        raise MeasureError(f"MINUS reference is not earlier than BASE (shift {minus_shift * 1e12:.3f} ps)")

    pulled_back = abs(plus_last) < abs(plus_first) and abs(minus_last) < abs(minus_first)
    opposed = plus_charge * minus_charge < 0
    return {
        "correction_sign": 1 if pulled_back and opposed else -1,
        "offset_plus_first_ps": plus_first * 1e12,
        "offset_plus_last_ps": plus_last * 1e12,
        "offset_minus_first_ps": minus_first * 1e12,
        "offset_minus_last_ps": minus_last * 1e12,
        "charge_plus_mv": plus_charge * 1e3,
        "charge_minus_mv": minus_charge * 1e3,
        "shift_plus_ps": plus_shift * 1e12,
        "shift_minus_ps": minus_shift * 1e12,
    }


def build_parser():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    def common(command):
        command.add_argument("--threshold", type=float, required=True, help="logic threshold (V)")
        command.add_argument("--hysteresis", type=float, default=DEFAULT_HYSTERESIS,
                             help="half-width of the edge detector's band (V)")

    lock = commands.add_parser("lock", help="start and final reference-to-feedback offset")
    lock.add_argument("file")
    lock.add_argument("--ref", required=True)
    lock.add_argument("--fb", required=True)
    common(lock)

    count = commands.add_parser("count", help="VCO cycles per feedback cycle")
    count.add_argument("file")
    count.add_argument("--fb", required=True)
    count.add_argument("--vco-p", required=True)
    count.add_argument("--vco-n", required=True)
    count.add_argument("--nominal", type=int, default=32)
    count.add_argument("--ref", help="count from the feedback edge nearest this column's first "
                       "rising edge")
    common(count)

    correction = commands.add_parser("correction", help="sign of the loop's response to a shift")
    correction.add_argument("base")
    correction.add_argument("plus")
    correction.add_argument("minus")
    correction.add_argument("--ref", required=True)
    correction.add_argument("--fb", required=True)
    correction.add_argument("--charge", required=True, help="C1 node of the filter")
    common(correction)

    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        if args.command == "lock":
            results = measure_lock(read_wrdata(args.file), args.ref, args.fb, args.threshold,
                                   args.hysteresis)
        elif args.command == "count":
            results = measure_count(read_wrdata(args.file), args.fb, args.threshold, args.vco_p,
                                    args.vco_n, args.hysteresis, args.nominal, args.ref)
        else:
            results = measure_correction(args.base, args.plus, args.minus, args.ref, args.fb,
                                         args.threshold, args.charge, args.hysteresis)
    except (WaveformError, MeasureError) as error:
        print(f"loop_measure {args.command}: {error}", file=sys.stderr)
        return 1
    print(format_results(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
