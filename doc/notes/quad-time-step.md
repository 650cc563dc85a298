# quad: time step

Bench `quad` ran each of its 23 runs (tt, ss, ff and 20 mismatch samples) at a fixed step of 1.25 ps, 200 points a 4 GHz cycle, and took about 45 of the 685 run-minutes of the main configuration's spec check in the `.ci/run` of 5722db2. The run of 03b03ad on CI's machine went past CI's limit of 7,200 s (note "CI: past the hard limit"), so the bench was run at 2.5 ps, 100 points a cycle.

`signoff sim signoff/cadquadclock.toml quad --corner tt --samples 0` and the same at ss, on scratch copies of the project on 2026-12-26, against the `.ci/run` of 5722db2 at 1.25 ps:

| Figure | tt, 1.25 ps | tt, 2.5 ps | ss, 1.25 ps | ss, 2.5 ps |
|---|---|---|---|---|
| quadrature error at the outputs (deg) | 1.572 | 1.573 | 1.924 | 1.924 |
| smallest swing (% of vdd) | 102.761 | 102.747 | 96.864 | 96.843 |
| delay tank to output, I (ps) | 149.05 | 149.10 | 177.72 | 177.77 |
| change of the phases between the last two windows (deg) | 0.003 | 0.005 | 0.014 | 0.015 |

The deck now takes half the time points (6,007 against 12,007 at tt). The quadrature error is a difference of edge times on the four outputs, which the step moves by the same amount on all four, and the 50 steps a cycle that the tool notes ask for to hold a frequency are kept twice over.
