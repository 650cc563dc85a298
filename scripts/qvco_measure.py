#!/usr/bin/env python3
"""Tuning range, band overlap and reach, Kvco, control-port C-V, quadrature sense and supply pushing of the QVCO."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from edges import (DEFAULT_HYSTERESIS, WaveformError, format_results, falling_edges, read_wrdata,  # noqa: E402
                   rising_edges)

BANDS = 8
TARGET_HZ = 4.0e9
WINDOW_MARGIN = 0.4
HALF_WIDTH = 0.05
MIN_FIT_CYCLES = 3
GRID_STEP = 0.005
CV_STEP = 0.2
END_CYCLES = 8
MIN_STARTS = 6
DESIGNED_START = "i_plus"
PUSH_SETTLE = 2e-9
MIN_PUSH_CYCLES = 8
MIN_PUSH_STEP = 1e-3


class MeasureError(ValueError):
    pass


def local_fit(x, y, at, half_width):
    """Value and slope at `at` of a straight line fitted to the points within half_width."""
    near = np.abs(x - at) <= half_width
    if near.sum() < MIN_FIT_CYCLES:
        raise MeasureError(f"{int(near.sum())} cycles within {half_width * 1e3:.0f} mV of "
                           f"vctrl = {at:.3f} V, need {MIN_FIT_CYCLES}")
    slope, value = np.polyfit(x[near] - at, y[near], 1)
    return float(value), float(slope)


def single_value(waveform, name):
    values = np.unique(waveform.column(name))
    if values.size != 1:
        raise MeasureError(f"{waveform.path}: column '{name}' is not constant")
    return float(values[0])


class TuningCurve:
    """Frequency and control-port capacitance of one band against vctrl, from a slow ramp."""

    def __init__(self, waveform, hysteresis=DEFAULT_HYSTERESIS, half_width=HALF_WIDTH):
        self.path = waveform.path
        self.band = int(round(single_value(waveform, "band")))
        self.vdd = float(np.median(waveform.column("supply")))
        self.half_width = half_width

        time = waveform.time
        vctrl = waveform.column("vctrl")
        di = waveform.column("di")

        # charge delivered by the control source, so each cycle's mean current is a difference
        current = waveform.column("ictrl")
        charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])

        # whole cycles from rising and from falling crossings, two samples a cycle
        samples = []
        for edges in (rising_edges(time, di, 0.0, hysteresis), falling_edges(time, di, 0.0, hysteresis)):
            if edges.size < 2:
                raise MeasureError(f"{self.path}: {edges.size} tank cycle edge(s)")
            middle = (edges[1:] + edges[:-1]) / 2
            rise = np.diff(np.interp(edges, time, vctrl))
            samples.append((np.interp(middle, time, vctrl), 1 / np.diff(edges),
                            np.diff(np.interp(edges, time, charge)), rise))
        vmiddle, frequency, delivered, rise = (np.concatenate(c) for c in zip(*samples))

        # cycles on the ramp itself, so the flat start and its transient stay out
        ramping = rise > 0
        if ramping.any():
            ramping = rise > 0.5 * np.median(rise[ramping])
        if ramping.sum() < MIN_FIT_CYCLES:
            raise MeasureError(f"{self.path}: vctrl rises in {int(ramping.sum())} cycles")
        self.vctrl = vmiddle[ramping]
        self.frequency = frequency[ramping]
        self.capacitance = delivered[ramping] / rise[ramping]

        self.window = (WINDOW_MARGIN, self.vdd - WINDOW_MARGIN)
        if self.vctrl.min() > self.window[0] or self.vctrl.max() < self.window[1]:
            raise MeasureError(f"{self.path}: ramp covers {self.vctrl.min():.3f} to "
                               f"{self.vctrl.max():.3f} V, window is {self.window[0]:.3f} to "
                               f"{self.window[1]:.3f} V")

        count = int(round((self.window[1] - self.window[0]) / GRID_STEP)) + 1
        self.grid = np.linspace(*self.window, count)
        self.curve = np.array([self.at(v) for v in self.grid])

    def at(self, vctrl):
        return local_fit(self.vctrl, self.frequency, vctrl, self.half_width)[0]

    def kvco(self, vctrl):
        return local_fit(self.vctrl, self.frequency, vctrl, self.half_width)[1]

    def control_capacitance(self, vctrl):
        return local_fit(self.vctrl, self.capacitance, vctrl, self.half_width)[0]

    @property
    def low(self):
        return float(self.curve.min())

    @property
    def high(self):
        return float(self.curve.max())

    def crossing(self, frequency):
        """Lowest vctrl in the window where the curve passes through frequency, or None."""
        offset = self.curve - frequency
        change = np.flatnonzero(np.sign(offset[:-1]) != np.sign(offset[1:]))
        if offset[0] == 0:
            return float(self.grid[0])
        if change.size == 0:
            return None
        k = change[0]
        return float(self.grid[k] + offset[k] * (self.grid[k + 1] - self.grid[k])
                     / (offset[k] - offset[k + 1]))


def load_curves(paths, hysteresis=DEFAULT_HYSTERESIS):
    curves = {}
    for path in paths:
        curve = TuningCurve(read_wrdata(path), hysteresis)
        if curve.band in curves:
            raise MeasureError(f"{path}: band {curve.band} also in {curves[curve.band].path}")
        curves[curve.band] = curve
    missing = sorted(set(range(BANDS)) - set(curves))
    if missing:
        raise MeasureError(f"no ramp for band(s) {' '.join(map(str, missing))}")
    extra = sorted(set(curves) - set(range(BANDS)))
    if extra:
        raise MeasureError(f"band code(s) {' '.join(map(str, extra))} out of range")
    supplies = {round(c.vdd, 4) for c in curves.values()}
    if len(supplies) != 1:
        raise MeasureError(f"ramps at different supplies: {sorted(supplies)}")
    return [curves[b] for b in range(BANDS)]


def coverage(ranges, target):
    """Ends of the continuous stretch of the union of ranges that holds target."""
    merged = []
    for low, high in sorted(ranges):
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    for low, high in merged:
        if low <= target <= high:
            return low, high
    return None


def tuning_coverage(curves, target=TARGET_HZ):
    """Continuous coverage of the bands within the control window, target to target when none holds it."""
    covered = coverage([(c.low, c.high) for c in curves], target)
    if covered is None:
        print(f"qvco_measure: {target / 1e9:.3f} GHz lies in no band", file=sys.stderr)
        return target, target
    return covered


def measure_tuning(curves, target=TARGET_HZ):
    results = {}
    ranges = [(c.low, c.high) for c in curves]
    covered = tuning_coverage(curves, target)
    results["f_low_ghz"] = covered[0] / 1e9
    results["f_high_ghz"] = covered[1] / 1e9

    # intersection of neighbouring codes, negative for a gap
    overlaps = [min(a[1], b[1]) - max(a[0], b[0]) for a, b in zip(ranges[:-1], ranges[1:])]
    results["overlap_mhz"] = min(overlaps) / 1e6

    reaches = []
    middle = curves[0].vdd / 2
    for curve in curves:
        centre = curve.at(middle)
        reaches += [centre - curve.low, curve.high - centre]
    results["reach_mhz"] = min(reaches) / 1e6

    for curve in curves:
        results[f"band_b{curve.band}_low_ghz"] = curve.low / 1e9
        results[f"band_b{curve.band}_high_ghz"] = curve.high / 1e9
    for curve in curves:
        results[f"kvco_b{curve.band}_mhz_per_v"] = curve.kvco(middle) / 1e6
    for curve in curves:
        point = curve.crossing(target)
        if point is not None:
            results[f"kvco_4g_b{curve.band}_mhz_per_v"] = curve.kvco(point) / 1e6
    return results


def quadrature_lag(waveform, hysteresis=DEFAULT_HYSTERESIS, cycles=END_CYCLES):
    """Mean lag of Q behind I over the last cycles, in degrees, or None if either tank stopped."""
    time = waveform.time
    i_edges = rising_edges(time, waveform.column("di"), 0.0, hysteresis)
    q_edges = rising_edges(time, waveform.column("dq"), 0.0, hysteresis)
    if i_edges.size < cycles + 2 or q_edges.size < cycles + 2:
        return None
    period = float(np.median(np.diff(i_edges[-cycles - 1:])))
    if time[-1] - i_edges[-1] > 2 * period or time[-1] - q_edges[-1] > 2 * period:
        return None

    starts = i_edges[-cycles - 2:-1]
    following = np.searchsorted(q_edges, starts)
    keep = following < q_edges.size
    if keep.sum() < cycles:
        return None
    starts, following = starts[keep][-cycles:], following[keep][-cycles:]
    periods = i_edges[np.searchsorted(i_edges, starts) + 1] - starts
    angle = 2 * np.pi * (q_edges[following] - starts) / periods
    return float(np.degrees(np.angle(np.mean(np.exp(1j * angle)))))


def measure_starts(paths, designed=DESIGNED_START, hysteresis=DEFAULT_HYSTERESIS):
    if len(paths) < MIN_STARTS:
        raise MeasureError(f"{len(paths)} start-up run(s), need at least {MIN_STARTS}")
    lags = {}
    bands = set()
    for path in paths:
        name = Path(path).stem.removeprefix("start_")
        if name in lags:
            raise MeasureError(f"{path}: start-up run '{name}' given twice")
        waveform = read_wrdata(path)
        bands.add(int(round(single_value(waveform, "band"))))
        lags[name] = quadrature_lag(waveform, hysteresis)
    if len(bands) != 1:
        raise MeasureError(f"start-up runs on different bands: {sorted(bands)}")
    if designed not in lags:
        raise MeasureError(f"no start-up run named '{designed}'")
    if lags[designed] is None:
        raise MeasureError(f"start-up run '{designed}' does not oscillate at its end")

    wrong = [name for name, lag in lags.items() if lag is None or not 0 < lag < 180]
    results = {"wrong_sense_starts": len(wrong),
               "iq_error_deg": abs(lags[designed] - 90),
               "start_band": bands.pop()}
    for name, lag in lags.items():
        if lag is not None:
            results[f"lag_{name}_deg"] = lag
    return results, wrong


def settled_frequency(waveform, settle=PUSH_SETTLE, hysteresis=DEFAULT_HYSTERESIS):
    """Mean frequency of the I tank over the whole cycles after settle."""
    edges = rising_edges(waveform.time, waveform.column("di"), 0.0, hysteresis)
    edges = edges[edges >= settle]
    if edges.size < MIN_PUSH_CYCLES + 1:
        raise MeasureError(f"{waveform.path}: {max(edges.size - 1, 0)} tank cycle(s) after "
                           f"{settle * 1e9:.1f} ns, need {MIN_PUSH_CYCLES}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def measure_pushing(paths, settle=PUSH_SETTLE, hysteresis=DEFAULT_HYSTERESIS):
    """Slope of frequency against supply over runs at the same vctrl and band, and that band."""
    if len(paths) < 2:
        raise MeasureError(f"{len(paths)} pushing run(s), need two")
    supplies, frequencies, bands = [], [], set()
    for path in paths:
        waveform = read_wrdata(path)
        bands.add(int(round(single_value(waveform, "band"))))
        supplies.append(float(np.median(waveform.column("supply"))))
        frequencies.append(settled_frequency(waveform, settle, hysteresis))
    if len(bands) != 1:
        raise MeasureError(f"pushing runs on different bands: {sorted(bands)}")
    if max(supplies) - min(supplies) < MIN_PUSH_STEP:
        raise MeasureError(f"pushing runs span {(max(supplies) - min(supplies)) * 1e3:.2f} mV of supply, "
                           f"need {MIN_PUSH_STEP * 1e3:.0f} mV")
    slope = np.polyfit(supplies, frequencies, 1)[0]
    return {"pushing_mhz_per_v": float(slope) / 1e6}, bands.pop()


def measure_cv(curve, step=CV_STEP):
    results = {}
    low, high = curve.window
    for vctrl in np.arange(low, high + 1e-9, step):
        label = f"{vctrl:.1f}".replace(".", "p")
        results[f"cv_{label}_pf"] = curve.control_capacitance(vctrl) * 1e12
    return results


def build_parser():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ramps", nargs="+", required=True,
                        help="one vctrl ramp for each band (columns di vctrl ictrl supply band)")
    parser.add_argument("--starts", nargs="+", required=True,
                        help="start-up runs, named start_NAME (columns di dq band)")
    parser.add_argument("--pushing", nargs="+",
                        help="runs at vctrl = vdd/2 on the start-up band at two supplies (columns di supply band)")
    parser.add_argument("--designed", default=DESIGNED_START,
                        help="start-up run whose lag gives iq_error_deg")
    parser.add_argument("--hysteresis", type=float, default=DEFAULT_HYSTERESIS,
                        help="half-width of the edge detector's band (V)")
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        curves = load_curves(args.ramps, args.hysteresis)
        results = measure_tuning(curves)
        start_results, wrong = measure_starts(args.starts, args.designed, args.hysteresis)
        results.update(start_results)
        results.update(measure_cv(curves[start_results["start_band"]]))
        if args.pushing is not None:
            pushing, band = measure_pushing(args.pushing, hysteresis=args.hysteresis)
            if band != start_results["start_band"]:
                raise MeasureError(f"pushing runs on band {band}, start-up runs on band "
                                   f"{start_results['start_band']}")
            results.update(pushing)
    except (WaveformError, MeasureError) as error:
        print(f"qvco_measure: {error}", file=sys.stderr)
        return 1
    if wrong:
        print(f"qvco_measure: Q does not lag I at the end of {' '.join(wrong)}", file=sys.stderr)
    print(format_results(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
