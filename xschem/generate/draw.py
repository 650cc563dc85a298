import argparse
import re
import sys
from pathlib import Path

import clkbuf
import detector
import divider
import pump
import qvco

CELLS = {**pump.CELLS, **detector.CELLS, **qvco.CELLS, **divider.CELLS, **clkbuf.CELLS}

NOTICE = "drawn by xschem/generate/draw.py, edit the generator and not this file"
PLACED = re.compile(r"^[CT] \{[^}]*\} (-?\d+) (-?\d+) ")


def stamp(sheet):
    # the notice sits above the topmost object, where nothing else is drawn
    points = [tuple(map(int, m.groups())) for m in map(PLACED.match, sheet.lines) if m]
    left = min(x for x, _ in points)
    top = min(y for _, y in points)
    sheet.text(left, top - 120, NOTICE, size=0.3)


def main():
    parser = argparse.ArgumentParser(description="Draw the leaf schematics.")
    parser.add_argument("cells", nargs="*", help="cells to draw (default: all)")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent.parent,
                        help="output folder (default: xschem/)")
    args = parser.parse_args()

    unknown = [cell for cell in args.cells if cell not in CELLS]
    if unknown:
        sys.exit("unknown cell: " + " ".join(unknown))

    args.out.mkdir(parents=True, exist_ok=True)
    for cell in args.cells or CELLS:
        sheet = CELLS[cell]()
        stamp(sheet)
        (args.out / f"{cell}.sch").write_text(sheet.render())


if __name__ == "__main__":
    main()
