# loop: run length

Bench `loop` ran 1.2 us after the band search, and at about 50 minutes a corner under full load it set the critical path of CI. The lock error was measured again from the end of shorter pieces of the same runs: `signoff sim` of bench `loop` at tt, ss and ff on 2026-12-21 (monitor swap cells in the deck, 1.2 us), with the last ten cycles taken before each end time.

| End (us) | tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|
| 0.9 | 20.1 | 19.3 | 48.7 |
| 1.0 | 15.9 | 16.4 | 31.9 |
| 1.1 | 12.8 | 14.1 | 20.3 |
| 1.2 | 10.1 | 12.0 | 13.7 |

The ff corner settles last. It overshoots to about -170 ps and decays with a time constant of about 0.25 us, so an end before 1.1 us would leave less than 10 ps of margin to the 40 ps limit there. The run now ends at 1.1 us, which keeps at least 19 ps of margin at every corner and saves about an eleventh of the bench's time. The figures at 1.1 us come from the pieces of the 1.2 us runs, not from runs of the shortened deck.

## With the filter for 2 MHz

The filter resized for the loop bandwidth (note "Filter: loop bandwidth") settles more slowly. After the first overshoot the phase error decays with the slow pole near the R1-C1 zero, with a time constant of about 0.75 us at ss. Bench loop at 1.3 us (`signoff sim` at tt, ss and ff, 2026-12-22), largest error over ten cycles from each start time:

| Ten cycles from (us) | tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|
| 0.89 | 42.3 | 45.4 | 30.4 |
| 1.13 | 25.8 | 32.7 | 16.3 |
| the last ten, to 1.3 | 21.3 | 28.8 | 13.0 |

At 1.1 us ss would keep only about 7 ps of margin to the 40 ps limit, so the run now ends at 1.3 us, which keeps 11 ps at ss. On this machine a run at 1.3 us took about 57 minutes of wall time with most cores busy.
