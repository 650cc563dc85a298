# Filter: loop bandwidth

With R1 6.5 kohm and C1 84 pF the loop gain crossed unity at 3.06 MHz at the lock point at tt (3.72 at ss, 2.59 at ff), against the specification's 1.5 to 2.5 MHz at tt. The wider lowest varactor section that mended band_reach at -40 C had raised Kvco at the lock band to about 284 MHz/V, and the filter had been sized for phase margin over the control window, not for the bandwidth.

Between the zero and the second pole the crossover is Icp R1 Kvco / (2 pi N), so R1 sets it. Lowering R1 alone moves the crossover towards the R1-C1 zero, and the phase margin at the low-gain end of the window (band 7 at 0.4 V at ff, Kvco 81 MHz/V) falls. C1 has to grow with it. The fitted points of three runs of bench model (`signoff sim` at tt, ss and ff, 2026-12-22, the old filter) were swept through the phase-margin routine of `scripts/model_fit.py`, with R1 scaled for 2.0 MHz at tt:

| C1 against 84 pF | C2 against 0.88 pF | R1 against 6.38 kohm | worst margin (deg), where |
|---|---|---|---|
| 1.6 | 1.0 to 3.0 | 0.62 to 0.63 | 50.7 to 50.8, ff band 7 at 0.4 V |
| 1.8 | 1.5 | 0.62 | 53.3, ff band 7 at 0.4 V |
| 2.0 | 1.0 | 0.62 | 55.7, ff band 7 at 0.4 V |
| 2.2 | 1.5 | 0.62 | 57.5, ff band 7 at 0.4 V |
| 2.4 | 1.5 | 0.62 | 59.3, ff band 7 at 0.4 V |

With the crossover lower, the high-gain end of the window (band 0 near 0.5 V at ss) no longer limits the margin, so C2 and R3 stay as they were, and a larger C2 only lowers the margin. R1 is now 3.9 kohm (L 15.9 um) and C1 168 pF (eight 102.3 um squares), which doubles C1's area to about 84,000 um2.

Bench model on the new filter (`signoff sim` at each corner, 2026-12-22, schematic filter, divider front end extracted):

| | tt | ss | ff |
|---|---|---|---|
| crossover at the lock point (MHz) | 2.00 | 2.47 | 1.67 |
| worst phase margin over the window in bands 0 and 7 (deg) | 69.9 | 68.3 | 55.8 |
| lock from reset in the model (us) | 13.3 | 13.5 | 13.2 |

The narrower loop settles more slowly. A sampled linear loop (charge pulses into the filter once a reference period, with each corner's fitted Icp, Kvco and C3) gives 12.2, 12.3 and 8.5 ps of lock error after 1.1 us with the old filter, close to the 12.9, 15.2 and 8.0 ps that bench loop measured, and 21.5, 18.7 and 21.7 ps with the new one. At 1.3 us it gives 16.0, 15.5 and 12.9 ps, so bench loop now runs 1.3 us, which keeps about the margin to the 40 ps limit that the old filter had at 1.1 us.

At the four corner crossings (bench model, `signoff sim` of 2026-12-22 on the new filter) the worst phase margin is 66.7 degrees at ss_cold, 68.2 at ff_hot_low, 51.4 at ff_rc_high and 67.7 at ss_rc_low. ff_rc_high is the thin one. The constant-gm bias follows the high resistors there, so the pump current is lowest (243 uA), and with band 7 at 0.4 V the crossover comes down close to the zero. The settling run against the model gives 5.7, 5.7 and 5.8 % at tt, ss and ff, and bench pump -76.7 dBc at tt (`signoff sim`, same day).

## With the extracted QVCO core

The drawn qvco_core puts 15 to 18 fF of bottom plate from each varactor gate to vss, which dilutes the varactors, and the re-centred fixed capacitor moves the lock point at ff higher on band 5. In the `.ci/run` of commit 23cfedb, with R1 3.9 kohm, Kvco at the lock point fell by about a tenth, and bench model gave a crossover of 1.86 MHz at tt, 2.32 at ss and 1.46 at ff. Row `loop_bandwidth` judges tt alone, but at ff the lock run of bench `loop` settled too slowly and missed row `lock` (53.8 ps against 40, note "loop: preset after the varactor gates settle"). To keep every corner inside the 1.5 to 2.5 MHz that the specification gives for the nominal loop, the spread between ss and ff (a ratio of 1.59) leaves a window of 1.03 to 1.08 for a common scale of the loop gain, so R1 went to 4.1 kohm (L 16.8 um), a scale of 1.05. Bench model (`signoff sim` at ff and ss, 2026-12-23) then gave 1.53 MHz and 57.7 degrees at ff and 2.43 MHz and 65.2 degrees at ss. Both ends of that range now have about 2 % of room, which only a change of the loop's gain spread over the corners (the constant-gm pump current against the varactors' corner) can widen.
