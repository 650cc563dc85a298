# qmon bench: held level against the time step

Bench `qmon` and bench `qmon_tails` run the monitor deck with a step limit of 200 ps and let the truncation error set the step, about 10 ps while the clocks run. Their time-step error had not been measured. Bench `qmon_buffered` holds 5 ps, because there the free steps left the held level 0.6 codes off a run at 2 ps (note "qmon: readings from the clock buffers").

Scratch copies of the tt deck of bench `qmon` at -10 degrees, from the `.ci/run` of 5722db2 (no mismatch), were run on 2026-12-26 with sign-off's start-up file, alone or with up to seven other runs. Held detector level at the last strobe of each conversion (mV), and the codes:

| Step | c00 | c01 | c10 | c11 | Codes | Reading (deg) | Analysis time (s) |
|---|---|---|---|---|---|---|---|
| free, trtol 7 (the bench) | -34.56 | -34.69 | 34.99 | 34.78 | 5 5 26 26 | -10.50 | 79 |
| free, trtol 14 | -31.64 | -32.00 | 30.15 | 31.42 | | | 76 |
| at most 5 ps | -35.99 | -36.06 | 36.21 | 36.25 | | | 217 |
| at most 2 ps | -36.00 | -36.06 | 36.20 | 36.22 | 5 5 27 27 | -11.00 | 489 |

At 5 ps the level is within 0.03 mV of the run at 2 ps, so that run is converged. The bench's own steps hold the level about 1.4 mV low (0.43 of a 3.28 mV code), and its reading at -10 degrees is 0.5 degrees nearer the skew than the converged run's. So the figures of rows `qmon_read`, `qmon_read_mismatch` and `qmon_read_tails` carry a time-step error of that order, in the direction that hides part of the reading's scale error; the worst of `qmon_read_tails` (2.25 degrees in the `.ci/run` of 5722db2) is within that error of its limit of 2.5.

Holding the two benches at 5 ps would cost about 2.8 times their CPU time, some 290 more CPU minutes a `.ci/run`, which the project's budget of 90 minutes can't take on this kind of machine. The open item stands in `signoff/pending` under a key of the project's own until the benches run converged.
