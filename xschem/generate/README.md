# Schematic generators

The leaf schematics in `xschem/` are drawn by the Python scripts in this folder and are never edited in xschem. Each block or group of blocks has its own module, which holds the device sizes and the placement of one or more cells. Every cell is drawn from labelled pins, so the connectivity is set by net names and not by wires.

| Module | Cells |
|---|---|
| `pump.py` | `bias_cgm`, `pump`, `filter`, `park` |
| `detector.py` | `refbuf`, `pfd_tspc` |
| `qvco.py` | `qvco_core` |
| `divider.py` | `div_inbuf`, `div2_cml`, `cml2cmos`, `tspc_div16`, `tspc_div2` |
| `clkbuf.py` | `clkbuf` |
| `sheet.py` | the symbol and label lines that the other modules share |

The entry point is run from the repository root:

```
python3 xschem/generate/draw.py
```

It rewrites every `xschem/<cell>.sch`. Cell names can be given to draw only those cells, and `--out DIR` writes the schematics to another folder, which is how a change can be compared with the committed files before they are replaced. Only the Python 3 standard library is needed.

Each schematic carries a text line saying that it was drawn by `draw.py`. A change to a generator must be committed together with the regenerated `.sch` files, and the netlists made from them (`make netlists`) should differ from the previous ones only where the change intends.
