# qvco: band reach at -40 C with the capacitors high

At crossing ff_rc_high (ff, 1.89 V, -40 C, resistors and capacitors high) bench `qvco` gave a band reach of 67.1 MHz against the 70 MHz row (signoff sim, 2026-12-21 08:12 UTC, div_inbuf and div2_cml extracted, the other cells on their schematics). At ss_cold (ss, 1.71 V, -40 C, high) the bench stops at the bias, and with the start-up mended as in note "bias_cgm: no start at ss, -40 C and 1.71 V" it gave 63.7 MHz (signoff sim, 2026-12-21 08:40 UTC with a copy of the mended netlist and 09:27 UTC with the schematic's, same netlists otherwise). In both runs the short side is band 7 below its frequency at vdd/2. Coverage, overlap and quadrature sense were met.

| Band | ff_rc_high at vdd/2 (GHz) | below (MHz) | above (MHz) | ss_cold at vdd/2 (GHz) | below (MHz) | above (MHz) |
|---|---|---|---|---|---|---|
| 0 | 4.124 | 108.7 | 152.0 | 4.140 | 105.6 | 136.4 |
| 5 | 3.712 | 76.5 | 109.8 | 3.723 | 73.4 | 99.0 |
| 6 | 3.643 | 71.6 | 103.6 | 3.654 | 68.3 | 93.4 |
| 7 | 3.579 | 67.1 | 98.0 | 3.589 | 63.7 | 88.4 |

The control-port C-V is flat at the bottom of the window in both runs. It reads 1.528 pF at 0.4 V and 1.560 pF at 0.6 V at ff_rc_high, and 1.561 and 1.527 pF at ss_cold, against 1.408 and 1.304 pF at the sign-off corner ss. At -40 C every varactor section is in accumulation below about 0.6 V of vctrl, so the tuning curves flatten there and the reach below vdd/2 is the short side of every band. The sign-off corner ff, also at -40 C, shows the same flat part (1.454 and 1.513 pF) but keeps 86.1 MHz on band 7 (signoff sim of the same qvco_core at ff, 2026-12-20 22:13 UTC), because its capacitors are low. With the capacitors high instead, the MIM bank and coupling capacitors are about 23 % larger, every band sits about 9 % lower (band 7 at 3.579 GHz against 3.941 GHz) and the varactor swings a smaller share of the tank. Band 7, which carries the whole bank, loses the most. The sign-off corner ss has its capacitors high too, but at 125 C its C-V still falls across the bottom of the window and band 7 keeps 74.8 MHz (signoff sim at ss, 2026-12-21 01:50 UTC).

Band 7 sits more than 400 MHz below 4.000 GHz at both crossings and is never chosen by the band search there, so the loop is not affected. The row is written for every band, however, so the case is a miss until it is mended or listed.

Diagnostic copies of qvco_core with the lowest ladder tap (vb1, 0.384 of vdd) moved were run with the other cells unchanged (signoff sim, 2026-12-21 09:06 to 09:21 UTC, with the mended bias). Neither direction mends the case.

| vb1 | ff_rc_high (MHz) | ss_cold (MHz) | ss (MHz) |
|---|---|---|---|
| 0.320 of vdd | 62.9 | 57.6 | 70.2 |
| 0.384 of vdd, drawn | 67.1 | 63.7 | 74.8 |
| 0.450 of vdd | 64.2 | 61.9 | 81.7 |

The reach below vdd/2 at -40 C is short because the varactor tunes too small a share of the tank there, not because a section sits in the wrong place. A mend would need more varactor against the fixed capacitance of the bank, which raises Kvco at every corner (band 0 already reaches 294 MHz/V at ff_hot_low and 305 MHz/V in the raised-tap run) and moves the filter's phase margin. Its cost is a resized varactor and bank in qvco_core and reruns of benches `qvco`, `pump`, `model`, `settle` and `loop` at the sign-off corners and the crossings. Because the band that the search picks at both crossings reaches 90 MHz or more on both sides, listing the case with that reason is the cheaper choice.
