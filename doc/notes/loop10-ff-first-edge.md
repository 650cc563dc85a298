# loop10: first feedback interval at ff

In the `.ci/run` of commit d91bdb9 (2026-12-22, clean clone) bench loop10 gave no value at ff: loop_measure's correction step stopped with "reference edge at 19.845 ns has no feedback edge within half a period", so rows loop10_count and loop10_correction had no figure there and the main configuration ended SIGNOFF FAIL. tt and ss were met (count 32, correction 1). The operating point of the ff deck converged only by ngspice's transient fallback, which drops every .ic, so the tanks started at rest and grew for about 10 ns.

The deck places the reference 50 ps either side of the first feedback edge of a free-running start. At ff that first edge comes after about half a count: feedback edges at 3.70 and 7.52 ns, then every 8.2 ns from 15.85 ns, so the reference sat half a period from the feedback for the rest of the run. The first interval also counted 33 tank cycles.

Three runs of the ff deck were made on 2026-12-22 outside CI, each on the netlists of the CI run:

| Change | Operating point | Feedback edges (ns) | Result |
|---|---|---|---|
| .ic setting the converter's latch in the loop decks (ya low, then ya high) | converged by gmin stepping, tank kick kept | 3.98, 8.12, 16.22 and 3.74, 7.58, 15.73 | count 32, correction still stopped at a reference edge half a period from the feedback |
| former qvco_core (26 um lowest varactor section) with the latch .ic | converged | 3.90, 7.77, 15.91 | the same, so the larger varactor section is not the cause |
| latch .ic and the reference aligned to the second feedback edge when the first two are less than 6 ns apart | converged | 3.74, 7.59, 15.54, 23.62 | correction sign 1 with offsets falling from ±50 to ±11.6 ps in ten cycles, but the first counted interval read 31 cycles |

The early first edge comes from the divider's start with the tank still growing at ff, with the rebuilt clock buffer and converter on the tanks. A `signoff sim` of loop10 at ff with the former clkbuf, the gain stage in cml2cmos and the former core (2026-12-22, about 02:25 UTC) counted 32 and corrected. A mend has to start the reference from a feedback edge after the divider has settled and leave the first interval out of the count, in the deck and in loop_measure together, and then run loop10 and loop at every corner. None of the three changes above is in the benches.
