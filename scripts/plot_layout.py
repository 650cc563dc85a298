#!/usr/bin/env python3
"""Plot of drawn cells from their GDS, one panel each."""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# sky130 drawing layers, bottom to top
LAYERS = [
    ("diff", (65, 20), "#2e8b57", 0.55),
    ("tap", (65, 44), "#7fbf7f", 0.55),
    ("poly", (66, 20), "#d62728", 0.55),
    ("poly resistor", (66, 13), "#ff9896", 0.8),
    ("li", (67, 20), "#9467bd", 0.35),
    ("met1", (68, 20), "#1f77b4", 0.4),
    ("met2", (69, 20), "#e377c2", 0.4),
    ("met3", (70, 20), "#8c564b", 0.35),
    ("mim", (89, 44), "#ff7f0e", 0.4),
    ("met4", (71, 20), "#17becf", 0.3),
    ("met5", (72, 20), "#bcbd22", 0.25),
]


class LayoutError(Exception):
    pass


def top_cell(path):
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells")
    return layout, tops[0]


def polygons(path, layer):
    layout, top = top_cell(path)
    index = layout.find_layer(*layer)
    if index is None:
        return top.name, []
    region = kdb.Region(top.begin_shapes_rec(index)).merged()
    scale = layout.dbu
    # A merged ring of metal has a hole, which its hull alone would paint over.
    shapes = [[(point.x * scale, point.y * scale) for point in piece.each_point()]
              for polygon in region.each() for piece in polygon.decompose_trapezoids()]
    return top.name, shapes


def width(path):
    # the cell dies with its layout, so the layout is held until the box is read
    layout, top = top_cell(path)
    return top.dbbox().width()


def plot_layout(paths, out):
    widths = [max(width(path), 1.0) for path in paths]
    figure, panels = plt.subplots(1, len(paths), figsize=(9 if len(paths) < 3 else 14, 5), dpi=90,
                                  squeeze=False, gridspec_kw={"width_ratios": [w ** 0.5 for w in widths]})
    for panel, path in zip(panels[0], paths):
        name = None
        for label, layer, colour, alpha in LAYERS:
            name, shapes = polygons(path, layer)
            if shapes:
                panel.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none",
                                                    alpha=alpha, label=label))
        panel.autoscale_view()
        panel.set_aspect("equal")
        panel.set_title(name, fontsize=10)
        panel.set_xlabel("x (um)")
        panel.tick_params(labelsize=8)
    panels[0][0].set_ylabel("y (um)")
    legend = {}
    for panel in panels[0]:
        for handle, label in zip(*panel.get_legend_handles_labels()):
            legend.setdefault(label, handle)
    figure.legend(list(legend.values()), list(legend), loc="lower center", ncol=len(LAYERS), fontsize=7,
                  frameon=False)
    figure.tight_layout(rect=(0, 0.06, 1, 0.97))
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    missing = [str(path) for path in args.gds if not path.is_file()]
    if missing:
        print(f"plot_layout: no file {', '.join(missing)}", file=sys.stderr)
        return 1
    try:
        plot_layout(args.gds, args.out)
    except LayoutError as error:
        print(f"plot_layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
