#!/usr/bin/env python3
"""Tuning curves of the eight bands at each corner, from the ramps of bench qvco."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

from edges import WaveformError  # noqa: E402
from qvco_measure import BANDS, TARGET_HZ, MeasureError, load_curves  # noqa: E402


def corner_folder(text):
    corner, separator, folder = text.partition("=")
    if not separator or not corner or not folder:
        raise argparse.ArgumentTypeError(f"'{text}' is not CORNER=FOLDER")
    return corner, Path(folder)


def plot_tuning(corners, out, title=None):
    curves = {corner: load_curves([folder / f"ramp_b{b}.dat" for b in range(BANDS)])
              for corner, folder in corners}

    figure, panels = plt.subplots(1, len(curves), sharey=True, figsize=(8, 5), dpi=100,
                                  squeeze=False)
    colours = plt.get_cmap("viridis")
    for panel, (corner, bands) in zip(panels[0], curves.items()):
        for curve in bands:
            panel.plot(curve.grid, curve.curve / 1e9, color=colours(curve.band / (BANDS - 1)),
                       linewidth=1.2, label=f"band {curve.band}")
        panel.axhline(TARGET_HZ / 1e9, color="grey", linestyle="--", linewidth=0.8)
        panel.set_title(f"{corner}, vdd {bands[0].vdd:.2f} V", fontsize=10)
        panel.set_xlabel("vctrl (V)")
        panel.grid(True, alpha=0.3)
    panels[0][0].set_ylabel("frequency (GHz)")
    panels[0][0].legend(fontsize=7, loc="upper left")

    figure.suptitle(title or "QVCO tuning curves", fontsize=10)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="+", type=corner_folder, metavar="CORNER=FOLDER",
                        help="run folder of bench qvco at that corner, holding ramp_b0.dat to ramp_b7.dat")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", help="figure title")
    args = parser.parse_args(argv)
    try:
        plot_tuning(args.corners, args.out, args.title)
    except (WaveformError, MeasureError) as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
