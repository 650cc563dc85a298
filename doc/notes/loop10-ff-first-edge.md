# loop10: first feedback interval at ff

In the `.ci/run` of commit d91bdb9 (2026-12-22, clean clone) bench loop10 gave no value at ff: loop_measure's correction step stopped with "reference edge at 19.845 ns has no feedback edge within half a period", so rows loop10_count and loop10_correction had no figure there and the main configuration ended SIGNOFF FAIL. tt and ss were met (count 32, correction 1). The operating point of the ff deck converged only by ngspice's transient fallback, which drops every .ic, so the tanks started at rest and grew for about 10 ns.

The deck places the reference 50 ps either side of the first feedback edge of a free-running start. At ff that first edge comes after about half a count: feedback edges at 3.70 and 7.52 ns, then every 8.2 ns from 15.85 ns, so the reference sat half a period from the feedback for the rest of the run. The first interval also counted 33 tank cycles.

Three runs of the ff deck were made on 2026-12-22 outside CI, each on the netlists of the CI run:

| Change | Operating point | Feedback edges (ns) | Result |
|---|---|---|---|
| .ic setting the converter's latch in the loop decks (ya low, then ya high) | converged by gmin stepping, tank kick kept | 3.98, 8.12, 16.22 and 3.74, 7.58, 15.73 | count 32, correction still stopped at a reference edge half a period from the feedback |
| former qvco_core (26 um lowest varactor section) with the latch .ic | converged | 3.90, 7.77, 15.91 | the same, so the larger varactor section is not the cause |
| latch .ic and the reference aligned to the second feedback edge when the first two are less than 6 ns apart | converged | 3.74, 7.59, 15.54, 23.62 | correction sign 1 with offsets falling from ±50 to ±11.6 ps in ten cycles, but the first counted interval read 31 cycles |

The early first edge comes from the divider's start with the tank still growing at ff, with the rebuilt clock buffer and converter on the tanks. A `signoff sim` of loop10 at ff with the former clkbuf, the gain stage in cml2cmos and the former core (2026-12-22, about 02:25 UTC) counted 32 and corrected. None of the three changes above went into the benches as tried.

## Fix

- loop10.sp runs the free-running start for 40 ns and starts the reference on the first feedback edge that ends an interval within 2 ns of the 8 ns reference period, so the start-up intervals come before it.
- `loop_measure.py count` takes `--ref`, and with it counts from the feedback edge nearest the first reference edge. Its tests cover a half count before the reference (left out, and read as 16 without `--ref`), a miscount after it (kept), a reference too late for three cycles, a flat reference and a missing column.
- The shared loop deck sets the converter's latch by `.ic`, as benches qvco and quad do.

`signoff sim` of loop10 with this fix, 2026-12-22:

| Corner | Settled feedback edge (ns) | Count | Offset after ten cycles, 50 ps late / early (ps) |
|---|---|---|---|
| tt | 13.70 | 32 | -6.7 / 6.8 |
| ss | 14.92 | 32 | -1.3 / 1.6 |
| ff | 16.13 | 32 | -11.8 / 12.1 |
| ss_cold | 24.90 | 32 | -10.4 / 10.8 |
| ff_hot_low | 13.68 | 32 | -2.6 / 2.9 |

The correction sign is 1 in every run.

## Operating point with the pump on at ff

With the latch set, the operating point still fails at ff and at ss_cold in every run with the pump on. Gmin and source stepping both fail, and ngspice falls back to its transient operating point, which drops the tank kick and the latch states. With the pump off, in the band search, it converges.

Scratch runs of the ff deck at band 6 and 0.995 V, operating point only (2026-12-22):

| Run | Operating point |
|---|---|
| park on, pump off | converges |
| park off, pump off | converges |
| park off, pump on | fails |
| pump on, `.ic` holding the pump's replica-amplifier output gp at 0.58 V (the value that the transient fallback finds) | converges by gmin stepping |
| pump on, the same value as `.nodeset` | fails |

An `.ic` on gp holds one corner's value, and at any other corner the replica loop would then slew at the start of the run. So it is not in the decks. The benches no longer depend on the first feedback edges, so the fallback changes only where the tanks start.

In the `.ci/run` of commit d66c148 (clean clone, 2026-12-22, nothing else running), loop10 counted 32 and gave correction sign 1 at tt, ss and ff. The offsets were the same as in the table above. Bench loop met its rows at every corner: lock error 12.9 / 15.2 / 8.0 ps. Sign-off noted that benches loop and loop10 each had an operating point that converged only by ngspice's transient fallback.
