#!/usr/bin/env python3
"""Margin of the QVCO core pair's continuous tuning coverage beyond 3.90 and 4.10 GHz."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from edges import DEFAULT_HYSTERESIS, WaveformError, format_results  # noqa: E402
from qvco_measure import TARGET_HZ, MeasureError, load_curves, tuning_coverage  # noqa: E402

COVER_LOW = 3.90e9
COVER_HIGH = 4.10e9


def coverage_margin(low, high, cover_low=COVER_LOW, cover_high=COVER_HIGH):
    return min(cover_low - low, high - cover_high)


def measure_core(curves, target=TARGET_HZ):
    low, high = tuning_coverage(curves, target)
    return {"coverage_margin_mhz": coverage_margin(low, high) / 1e6,
            "f_low_ghz": low / 1e9,
            "f_high_ghz": high / 1e9}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("ramps", nargs="+",
                        help="one vctrl ramp for each band (columns di vctrl ictrl supply band)")
    parser.add_argument("--hysteresis", type=float, default=DEFAULT_HYSTERESIS,
                        help="half-width of the edge detector's band (V)")
    args = parser.parse_args(argv)
    try:
        results = measure_core(load_curves(args.ramps, args.hysteresis))
    except (WaveformError, MeasureError) as error:
        print(f"core_measure: {error}", file=sys.stderr)
        return 1
    print(format_results(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
