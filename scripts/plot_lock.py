#!/usr/bin/env python3
"""Control voltage and reference-to-feedback offset of a lock run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

from edges import DEFAULT_HYSTERESIS, WaveformError, read_wrdata  # noqa: E402
from loop_measure import MeasureError, reference_offsets  # noqa: E402


def plot_lock(path, ref, fb, vctrl, out, threshold, hysteresis=DEFAULT_HYSTERESIS, title=None):
    waveform = read_wrdata(path)
    control = waveform.column(vctrl)
    ref_times, offsets = reference_offsets(waveform, ref, fb, threshold, hysteresis)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100)
    top.plot(waveform.time * 1e6, control, linewidth=0.8)
    top.set_ylabel(f"{vctrl} (V)")
    top.grid(True, alpha=0.3)

    bottom.plot(ref_times * 1e6, offsets * 1e12, marker=".", markersize=3, linewidth=0.8)
    bottom.axhline(0, color="grey", linewidth=0.5)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)

    figure.suptitle(title or Path(path).name, fontsize=10)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--ref", required=True)
    parser.add_argument("--fb", required=True)
    parser.add_argument("--vctrl", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--threshold", type=float, default=0.9, help="logic threshold (V)")
    parser.add_argument("--hysteresis", type=float, default=DEFAULT_HYSTERESIS)
    parser.add_argument("--title", help="figure title (default: the file name)")
    args = parser.parse_args(argv)
    try:
        plot_lock(args.file, args.ref, args.fb, args.vctrl, args.out, args.threshold,
                  args.hysteresis, args.title)
    except (WaveformError, MeasureError) as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
