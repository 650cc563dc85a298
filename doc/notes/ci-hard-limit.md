# CI: past the hard limit

The `.ci/run` of commit 03b03ad on CI's machine was stopped at CI's limit of 7,200 s: its 642 tests had passed and the main configuration's sign-off was still running. The same benches took 6,695 s and 6,044 s in the two `.ci/run`s of 301e36f and 5722db2 on this eight-core machine, so CI's machine ran them at least a fifth slower, and both were already past the project's 90 minutes.

## Cause

The run is bound by the CPU time of its benches, not by one long run: in the run of 5722db2 all eight cores were busy from the start of the main configuration's spec check until about 82 minutes in. Run-minutes of that spec check by bench, from the times of the files in each run folder (a run of `noise` runs up to four ngspice runs, of `model` and `settle` up to three):

| Bench | Runs | Run-minutes |
|---|---|---|
| loop | 3 | 177 |
| qmon_buffered | 10 | 85 |
| loop10 | 3 | 82 |
| qmon_tails | 30 | 81 |
| qmon | 13 | 79 |
| quad | 23 | 45 |
| pump | 13 | 33 |
| noise | 1 | 25 |
| settle, model | 3 each | 23 each |
| qvco, flow, logic, pump_start, bias | | 32 |

Bench `qmon_buffered` had joined sign-off without being made faster, and as the last of the rows its samples ran at the end, when most cores were idle (its last two from 81.8 to 90.1 minutes). The planted faults ran 558 s after the spec check, most of it bench `model` at three corners, whose measurements and lock runs ran one after another.

## Fix

- Bench `quad` at 2.5 ps a step (note "quad: time step").
- The QVCO's tuning ramps and band trials in benches `model`, `settle`, `noise` and `pump` at 5 ps, the 50 steps a cycle of the loop decks, instead of 2 ps. In `signoff sim` runs at tt on 2026-12-26 against the `.ci/run` of 5722db2: phase margin 68.03 against 68.04 degrees, crossover 1.960 against 1.951 MHz, lock from reset 13.45 against 13.35 us, loss of lock 1.0 against 1.1 us, model agreement 7.28 against 7.44 %, reference spur -79.83 against -79.64 dBc.
- Benches `model`, `settle` and `noise` measure the divider with the filter and the pump with the detector in two folders, beside the two end bands; bench `model` runs its two lock runs side by side; bench `logic` simulates four of its runs at a time. In `signoff sim` runs at tt with up to twelve other runs going, bench `model` took 212 s of wall time with both changes and 228 s with the faster ramps alone, against 481 s in the `.ci/run` of 5722db2, and bench `logic` 117 s against 310 s, with the same figures.
- The lock preset of the loop decks from one run instead of two (note "loop: preset in one run").
- The rows of bench `qmon_buffered` stand before those of `qmon_tails`, so that the short samples of `qmon_tails` fill the end of the spec check.

Tried and not kept: ngspice's `bypass` option cut bench `quad`'s CPU by 6 % (83.7 against 89.2 CPU minutes for tt and its 20 samples, run side by side), but sample 15 failed the bench's own check that the phases have settled (0.053 degrees against 0.05), and the change at tt was 0.025 degrees against 0.003. Bench `qmon_buffered` at 6.25 ps took 277 s of CPU for a skew against 318 s at 5 ps and moved the clock skew by 0.02 degrees. A run of the `qmon` deck in which the logic clock came from a digital oscillator instead of a pulse source took 18 % fewer time points and the same analysis time, because the points it saves lie where the 4 GHz clocks are stopped.

The `.ci/run` of commit fc71f64, with these changes, took 5,449 s (90.8 minutes) on this machine, the spec check 85.1 minutes and the planted faults 260 s; it is 0.8 minutes past the project's 90. Benches `loop` and `loop10` took 32 run-minutes more than in the run of 5722db2 although their search is 66 ns shorter; whether the machine was slower that hour or the extra threads of benches `model` and `settle` at the start of the spec check slowed them was not measured apart (README, "Sign-off run time"). The figures that the coarser steps and the one-run preset moved are listed there.

The `.ci/run` of commit fb2e20e, with the same benches, took 4,773 s (79.6 minutes) two hours later on the same machine, with 578 run-minutes in the spec check against 674 and the same figures, so the machine's own speed moved the run by about a sixth.
