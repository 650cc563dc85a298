# qvco: band reach at -40 C with the capacitors high

The lowest varactor section of qvco_core (MV1P and MV1N, gates on tap vb1 at 0.384 of vdd) is 40 um wide with 0.86 pF coupling capacitors (CC1P and CC1N), against 26 um and 0.56 pF for the other three sections. The fixed capacitor CF is 12.82 um square instead of 13.0 um, which keeps band 7 within 6 MHz of its former frequency at vdd/2 at every corner. With this core bench `qvco` meets the reach row at the sign-off corners and at the four crossings.

## Cause

With the sections all alike, band 7 reached only 63.2 MHz below its frequency at vdd/2 at ss_cold (ss, 1.71 V, -40 C, resistors and capacitors high) and 67.1 MHz at ff_rc_high (ff, 1.89 V, -40 C, high), against the 70 MHz row. The control-port C-V is flat at the bottom of the window there (1.524 pF at 0.4 V and 1.517 pF at 0.6 V at ss_cold).

A small-signal sweep of one section seen from the tank at 4 GHz (ngspice AC analysis of the qvco_core devices with the corner's models, 2026-12-22 02:32 UTC) shows why. At -40 C the accumulation edge of every section sits about 0.1 V higher in vctrl than at tt. Between 0.4 V and vdd/2 at ss_cold, section 1 falls from 81 to 35 fF, section 2 from 88 to 60 fF and sections 3 and 4 by less than 8 fF each. The tuning below vdd/2 at -40 C therefore rests mostly on section 1. With the capacitors high the bank is larger, and band 7, which carries the whole bank, gives that section the smallest share of the tank.

## Attempts

| Attempt | Change in qvco_core | ss_cold (MHz) | ff_rc_high (MHz) | ss (MHz) |
|---|---|---|---|---|
| none | equal sections | 63.2 | 67.1 | 74.7 |
| 1 | vb1 at 0.320 of vdd | 57.6 | 62.9 | 70.2 |
| 1 | vb1 at 0.450 of vdd | 61.9 | 64.2 | 81.7 |
| 2 | section 1 widened 1.54 times with CF trimmed, adopted | 83.1 | 88.8 | 83.7 |

The first attempt used diagnostic copies of the core with the other cells unchanged (signoff sim, 2026-12-21 09:06 to 09:21 UTC, with the start-up of bias_cgm mended, against 63.7, 67.1 and 74.8 MHz with equal sections before clkbuf was rebuilt). Moving the tap only moves the swing of the sections along the window. The row needs more capacitance swing below vdd/2 at -40 C, not a different place for it.

The second attempt widens section 1 and its coupling capacitors by the same ratio, so the share of the tank swing on its gates and the tank loss of its gate resistors stay as before. A fit of the four section curves to the measured tuning curves with equal sections (within 1 to 2 MHz rms) predicted 81 MHz at ss_cold and 87 MHz at ff_rc_high, and the bench gave 83.1 and 88.8 MHz.

## Results

Bench `qvco` at all seven corners, schematic cells with div_inbuf and div2_cml extracted. The core with equal sections was run with signoff sim on 2026-12-22 from 02:25 to 02:31 UTC, the adopted core from 02:34 to 02:39 UTC. No start-up settled with Q leading I in any run. Kvco is taken where the start band crosses 4.000 GHz.

| Corner | Reach before (MHz) | Reach after (MHz) | tuning_low after (GHz) | tuning_high after (GHz) | Overlap after (MHz) | Start band | Kvco before (MHz/V) | Kvco after (MHz/V) |
|---|---|---|---|---|---|---|---|---|
| tt | 86.9 | 105.6 | 3.664 | 4.448 | 157.2 | 4 | 235.9 | 253.0 |
| ss | 74.7 | 83.7 | 3.533 | 4.299 | 112.2 | 2 | 254.9 | 268.6 |
| ff | 86.8 | 111.0 | 3.830 | 4.613 | 182.5 | 6 | 203.4 | 241.9 |
| ss_cold | 63.2 | 83.1 | 3.492 | 4.268 | 118.8 | 1 | 251.1 | 305.0 |
| ff_rc_high | 67.1 | 88.8 | 3.481 | 4.278 | 134.8 | 1 | 228.4 | 274.0 |
| ff_hot_low | 90.6 | 95.4 | 3.878 | 4.601 | 141.1 | 7 | 216.0 | 227.2 |
| ss_rc_low | 95.9 | 100.2 | 3.876 | 4.618 | 153.2 | 7 | 225.7 | 237.1 |

The lowest frequency of band 7 fell by 3 to 28 MHz at every corner, so tuning_low keeps its margin at ff_hot_low and ss_rc_low (3.886 and 3.885 GHz before). The short side is still band 7 below vdd/2 at every corner except ff_hot_low and ss_rc_low, where it is band 7 above.

## Cost

Kvco at the lock point rises by 5 to 7 % at tt, ss, ff_hot_low and ss_rc_low and by 19 to 22 % at ff, ss_cold and ff_rc_high, the -40 C corners, where the edge of section 1 reaches up to the lock point. Band 0 at vdd/2 now reaches 323 MHz/V at ss_rc_low (304 MHz/V before).

Bench `model` at tt locks on band 3 near 0.77 V, lower in the window than band 4 in bench `qvco`, and there Kvco rises by 22 %.

| Core | Lock point | Kvco (MHz/V) | Crossover (MHz) | Phase margin (deg) |
|---|---|---|---|---|
| equal sections | band 3, 0.743 V | 232.6 | 2.557 | 61.0 |
| adopted | band 3, 0.771 V | 283.9 | 3.065 | 57.8 |

Both runs are signoff sim at tt on 2026-12-22 at 02:47 UTC, schematic cells with div_inbuf and div2_cml extracted, the first with a netlist of the core with equal sections. The loop_bandwidth row (at most 2.5 MHz at tt) was already missed and is now missed by 0.57 MHz instead of 0.06 MHz, while the phase margin stays above its 50 degrees. The loop needs a lower pump current or filter gain to match, and benches `pump`, `model`, `settle` and `loop` must be rerun with this core at the sign-off corners and the crossings.

Each gate of section 1 still settles through 19 kOhm, now onto about 1.5 times the capacitance, so by hand its recovery after a vctrl or tank step is about 1.5 times slower than that of the other sections. That lowers the pole-zero pair described in note "qvco_core: varactor centre moving with the corner" for about a third of the varactor. It was not simulated.
