# qvco_core: tuning of the extracted core

The schematic of qvco_core carried 10 fF of estimated wire load on each tank node. Drawn and extracted (capacitance only), each tank node carries 37 fF to the supplies and 19 to 22 fF to the two tails, 29 fF between outp and outn, and the bottom plates of the coupling capacitors put 15 to 18 fF from each varactor gate to vss, which dilutes the varactors. Magic also counts the metal4 of each MIM's top plate over the metal3 of its bottom plate, about 5 % of the MIM's value between its plates, which the MIM model already holds.

## First try, fixed capacitor unchanged

With the extracted core in bench `qvco` (`signoff sim`, 2026-12-23) and the fixed capacitor at two halves of 9.065 um, every band moved down by about 7 % and the gain fell by about a fifth:

| Corner | f_low (GHz) | f_high (GHz) | reach (MHz) | Kvco of band 4 (MHz/V) |
|---|---|---|---|---|
| tt | 3.491 | 4.125 | 89.0 | 206 |
| ss | 3.371 | 3.991 | 68.1 | 195 |
| ff | 3.644 | 4.267 | 92.9 | 214 |

At ss no band reached 4.10 GHz (row `tuning_high`) and the smallest reach was below the 70 MHz of row `band_reach`.

## Fix

The tank capacitance at each corner was taken from the band edges as 1/((2 pi f)^2 L), and the fixed capacitor was cut until ss reached 4.20 GHz and ff 3.80 GHz with room for the 100 MHz of row `core_coverage`, counting the MIM's corner (about ±11.5 %). Each half became 8.0 um square, about 0.27 pF for the pair against 0.34 pF. Less fixed capacitance also widens each band, so the reach came back.

| Corner | f_low (GHz) | f_high (GHz) | reach (MHz) |
|---|---|---|---|
| tt | 3.636 | 4.359 | 100.3 |
| ss | 3.516 | 4.236 | 80.1 |
| ff | 3.789 | 4.490 | 100.4 |

Both tables are bench `qvco` with the extracted core, `signoff sim` at each corner on 2026-12-23.

## Wider fingers

The tails and varactors were then drawn with fewer, wider fingers (note "qvco_core layout fingers"), which left ss unchanged and narrowed ff by 9 MHz, so bench `core` read 135.8 MHz at ss and 105.5 MHz at ff. Each half of the fixed capacitor went from 8.0 to 8.1 um, about 7 fF more for the pair at ss, which moves the high end at ss and the low end at ff down by about the same share of their margins.

| Corner | f_low (GHz) | f_high (GHz) | coverage_margin_mhz |
|---|---|---|---|
| ss | 3.503 | 4.213 | 112.6 |
| ff | 3.781 | 4.465 | 118.9 |

These are bench `core`, `signoff sim` at each corner on 2026-12-23.

