#!/usr/bin/env python3
"""Output phase noise of the locked loop by source, from the noise.csv of a noise bench run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

from model_fit import FitError  # noqa: E402

CURVES = (("pump_dbc_hz", "pump"), ("filter_dbc_hz", "filter resistors"), ("qvco_dbc_hz", "QVCO"),
          ("divider_dbc_hz", "divider"), ("refbuf_dbc_hz", "reference buffer"), ("pfd_dbc_hz", "detector"),
          ("bias_dbc_hz", "bias_cgm, shared"), ("total_dbc_hz", "total"))


def read_noise(path):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such file")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 3:
        raise FitError(f"{path}: fewer than two rows")
    names = lines[0].split(",")
    missing = [name for name in ["offset_hz"] + [name for name, _ in CURVES] if name not in names]
    if missing:
        raise FitError(f"{path}: no column {' '.join(missing)}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(names):
            raise FitError(f"{path}: line {number} has {len(fields)} fields, not {len(names)}")
        try:
            for name, field in zip(names, fields):
                columns[name].append(float(field))
        except ValueError:
            raise FitError(f"{path}: line {number} holds a field that is not a number") from None
    return columns


def netlists(path):
    """Which cells of the run were extracted, from the netlists that signoff gave the bench."""
    folder = Path(path).resolve().parents[3] / "netlists"
    names = sorted(item.name for item in folder.glob("*.spice")) if folder.is_dir() else []
    if not names:
        raise FitError(f"{folder}: no netlists of the run")
    drawn = [name[:-len(".spice")] for name in names if not name.endswith(".schematic.spice")]
    if not drawn:
        return "schematic netlists"
    return f"{' and '.join(drawn)} extracted, other cells schematic"


def plot_noise(path, out, run):
    columns = read_noise(path)
    title = f"{run}, {netlists(path)}\nestimate from simulated sensitivities and device noise"
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for name, label in CURVES:
        total = name == "total_dbc_hz"
        axes.semilogx(columns["offset_hz"], columns[name], label=label, color="black" if total else None,
                      linewidth=1.6 if total else 1.0)
    axes.set_xlabel("offset from 4.000 GHz (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--out", required=True)
    parser.add_argument("--run", required=True, help="bench and corner that wrote the file")
    args = parser.parse_args(argv)
    try:
        plot_noise(args.file, args.out, args.run)
    except FitError as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
