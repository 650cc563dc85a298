# Loop measurements

scripts/loop_measure.py reads the waveform files that the loop decks write with wrdata after `set wr_singlescale` and `set wr_vecnames`. It prints one `name = value` line for each figure and exits non-zero, with the reason on stderr, when a file or column is missing, a row is not numeric, time runs backwards, or there are too few cycles. A column can be named as written (v(fb)) or by its node (fb). Edges are threshold crossings, linearly interpolated, with a band of ±50 mV (--hysteresis) that the signal must clear before the next edge of the same sense can count.

| Command | Columns | Figures |
|---|---|---|
| `lock FILE --ref COL --fb COL --threshold V` | reference and feedback at the PFD inputs | start_error_ps, lock_error_ps, final_offset_ps, compared_cycles |
| `count FILE --fb COL --vco-p COL --vco-n COL --threshold V` | feedback, VCO tank pair | divide_ratio, divide_ratio_min, divide_ratio_max, feedback_cycles |
| `correction BASE PLUS MINUS --ref COL --fb COL --charge COL --threshold V` | as lock, plus the C1 node of the filter | correction_sign, offset_plus_first_ps, offset_plus_last_ps, offset_minus_first_ps, offset_minus_last_ps, charge_plus_mv, charge_minus_mv, shift_plus_ps, shift_minus_ps |

## Lock

Every rising reference edge is paired with the nearest rising feedback edge, and the offset is t_fb − t_ref (positive when the feedback lags). Comparison starts at the first reference edge with a feedback edge within half a reference period. start_error_ps is the magnitude of that first offset, lock_error_ps is the largest magnitude over the last ten compared cycles, and final_offset_ps is their signed mean. After the start, an edge of either input without a partner within half a period is an error, unless it lies within half a period of the end of the file. Fewer than ten compared cycles is an error.

## Divide ratio

VCO cycles are the rising crossings of vco-p minus vco-n. They are counted between consecutive rising feedback edges, and at least three complete feedback cycles are needed. divide_ratio is the count furthest from 32 (--nominal), so a divider that skips or adds a cycle shows in the figure even when most counts are right.

The count boundaries are placed half a VCO period away from the VCO edges rather than on the feedback edges, so a constant divider delay never splits a count (see the note "loop: divide count split by a feedback edge on a VCO edge").

## Correction sign

The three files are runs of the same locked loop with the reference shifted by 0, +delta and −delta. Reference cycles are matched by time, and for each shifted run the offset relative to the base run must be smaller in magnitude at the last matched cycle than at the first. The change of the C1 node over each run, less that of the base run, is proportional to the pump's net charge, and it must have opposite signs in the two shifted runs. correction_sign is 1 when both hold for both runs and −1 otherwise. The files must be given in the order BASE, PLUS, MINUS, since a swapped pair would pass both tests, and a PLUS reference that is not later than the base (or a MINUS one that is not earlier) is an error.

On the behavioural loop with ±20 ps shifts over ten cycles, the offset fell from ∓20 ps to about ∓6 ps and C1 moved by −0.73 mV and +0.71 mV, so correction_sign was 1. With Kvco made negative, the offsets grew to about ∓45 ps and correction_sign was −1.

## Lock plot

`scripts/plot_lock.py FILE --ref COL --fb COL --vctrl COL --out PNG [--threshold V]` draws an 800 by 500 pixel PNG with vctrl against time above the offset at each compared reference edge. The threshold defaults to 0.9 V.
