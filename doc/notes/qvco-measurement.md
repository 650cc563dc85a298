# QVCO measurements

Bench `qvco` (`benches/qvco.sp`) holds the QVCO with the loads it has in the IP. The I tank drives the feedback divider (div_inbuf into div2_cml and the TSPC chain) and the Q tank drives the dummy div_inbuf. Each tank also drives two clkbuf instances into 120 fF each, with the inputs swapped for the complements. Bias comes from bias_cgm. The coils are the pi models of the loop benches (2 nH, Q = 10 at 4 GHz, 30 fF a side, the Q coil 0.2 % above the I coil). The band bits are driven through 2 kohm, and vctrl comes from a bench source, since in the IP it is the filter's output.

The deck runs one vctrl ramp for each band code, then seven start-up runs and two supply pushing runs. `scripts/qvco_measure.py` reads the files they write in the run folder and prints the figures below. With the first drawing of qvco_core extracted (352 devices a core), a corner took 4.6 to 5.1 CPU minutes.

## Tuning ramps

Each ramp run kicks both tanks near their full swing in the right quadrature, holds vctrl at 0.35 V for 1.5 ns, then ramps it to vdd − 0.35 V in 10 ns (0.11 V/ns at tt). Every whole cycle of the I tank's differential voltage, taken between rising crossings and again between falling crossings, gives one frequency sample at the vctrl of its midpoint. Cycles in which vctrl rises by less than half the median rise are dropped, which removes the flat start. The curve at a given vctrl is a straight line fitted to the samples within 50 mV of it, and the slope of that line is Kvco. The curve is evaluated every 5 mV across the control window, 0.4 V to vdd − 0.4 V.

The ramp is slow enough to be quasi-static. At tt, halving its rate moved the band ends by at most 0.9 MHz, the overlap by 1.3 MHz, the reach by 2.2 MHz and Kvco at vdd/2 by at most 2.4 %.

| Figure | Meaning |
|---|---|
| f_low_ghz, f_high_ghz | ends of the continuous stretch of the union of all band ranges that holds 4.000 GHz (both read 4.000 when no band reaches 4.000 GHz) |
| overlap_mhz | smallest intersection of the ranges of codes N and N+1, negative for a gap |
| reach_mhz | smallest distance, over all bands, from the band's frequency at vdd/2 to either end of its range |
| band_bN_low_ghz, band_bN_high_ghz | range of code N within the window |
| kvco_bN_mhz_per_v | Kvco of code N at vdd/2 |
| kvco_4g_bN_mhz_per_v | Kvco of code N where its curve passes 4.000 GHz, printed only for codes that reach it |
| cv_XpY_pf | capacitance seen at vctrl at X.Y V on the start-up band, every 0.2 V across the window |

The control-port capacitance is the mean current of the vctrl source over a cycle divided by the rise of vctrl over that cycle. The varactors draw current at twice the tank frequency, and that part cancels over a whole cycle. The figure is the large-signal capacitance with the tanks oscillating, which is what the filter sees.

## Start-up runs

The deck measures each ramp's frequency over four cycles at vdd/2 and runs the starts at vctrl = vdd/2 on the code nearest 4.000 GHz, the one the band search would keep. A kick is a 20 ps current pulse across a tank, so it puts its charge on the tank capacitance with no coil current. A charge of 0.3 pC gives about the full differential swing.

| Run | I tank | Q tank | Length (ns) |
|---|---|---|---|
| i_plus | +40 fC at 100 ps | at rest | 9 |
| i_minus | −40 fC at 100 ps | at rest | 6 |
| q_plus | at rest | +40 fC at 100 ps | 6 |
| q_minus | at rest | −40 fC at 100 ps | 6 |
| lead_full | +0.3 pC at 160 ps | +0.3 pC at 100 ps | 14 |
| lead_small | +40 fC at 160 ps | +40 fC at 100 ps | 14 |
| rest_unequal | +4 fC at 100 ps | +2 fC at 100 ps | 10 |

The lead runs kick Q about a quarter period before I, so Q starts out leading. They are longer than the others because Q must first swing round to lagging, which has taken between 3 and 7 ns.

The lag of a run is taken over its last eight I cycles, from each rising crossing of I to the next rising crossing of Q, as a fraction of that I cycle. The circular mean is given in degrees between −180 and 180. Q lags I when the lag lies strictly between 0 and 180 degrees. A run in which either tank has made no crossing in the last two periods counts as not lagging.

| Figure | Meaning |
|---|---|
| wrong_sense_starts | start-up runs in which Q does not lag I at the end |
| iq_error_deg | magnitude of the lag less 90 degrees in run i_plus, the error that the coil mismatch leaves |
| lag_NAME_deg | lag at the end of each run that still oscillates |
| start_band | code of the start-up runs and of the C-V figures |

## Supply pushing

After the start-up runs the deck runs the start-up band twice more with vctrl at half the nominal vdd, once at vdd − 25 mV and once at vdd + 25 mV, each from its own operating point and kicked as the ramps are. The band bits follow the supply, as the logic's outputs would. Each run lasts 5 ns, and the frequency is the mean over the whole I tank cycles from 2 ns to the end (about 12 cycles). `pushing_mhz_per_v` is the slope of frequency against the supply through the two runs. It is negative because the varactor bias ladder divides vdd.

The two runs are compared over the same early window because the ladder's decoupling capacitors and the varactor gate nodes settle over tens of ns after the kick. In a 40 ns development run of the pair at tt, on the schematic core with its estimated wire loads, the reading fell in magnitude from −165.3 MHz/V over 2 to 5 ns to −158.5 MHz/V over 38.5 to 40 ns and was still moving slowly. The bench figure therefore reads about 4 % above the settled pushing.

| Corner | pushing_mhz_per_v | Start-up band |
|---|---|---|
| tt | −154.4 | 3 |
| ss | −175.4 | 1 |
| ff | −144.3 | 5 |

These are `signoff sim` runs of bench `qvco` on 2026-12-23 with qvco_core, div_inbuf and div2_cml extracted from their layouts (the fixed capacitor at two halves of 8.0 um) and every other cell a schematic. The two pushing runs add about 30 CPU seconds to a corner (287 against 257 s at tt).

## Bench core

Bench `core` (`benches/core.sp`) of the QVCO configuration (`signoff/cadquadclock_qvco.toml`) runs the two extracted qvco_core cells of `spice/qvco.spice` with the coils, kicks and vctrl ramps of bench `qvco`, biased from bias_cgm. Each tank drives one div_inbuf, whose outputs carry the 21 fF MIM caps of the divider's dummy load, and two clkbufs into 120 fF each. The halver and the TSPC chain are not part of that configuration, so the I buffer carries the dummy load in their place. `scripts/core_measure.py` reads the ramps with the tuning code of `scripts/qvco_measure.py` and prints `f_low_ghz` and `f_high_ghz` as above, and `coverage_margin_mhz`, the smaller of 3900 − f_low and f_high − 4100 in MHz. The margin is −100 MHz when no band holds 4.000 GHz.

| Corner | f_low_ghz | f_high_ghz | coverage_margin_mhz |
|---|---|---|---|
| tt | 3.636 | 4.359 | 259.0 |
| ss | 3.516 | 4.236 | 135.9 |
| ff | 3.789 | 4.490 | 111.1 |

These are `signoff sim` runs of bench `core` on 2026-12-23 on the same layout as the pushing figures. Bench `qvco` gave the same band ends at each corner. A corner takes 1.6 to 1.9 CPU minutes.

## Failures

The script exits non-zero, with the reason on stderr, when a file or column is missing, a row is not numeric, a band code is missing or given twice, a ramp does not cover the window, fewer than three samples lie within 50 mV of a point of the curve, fewer than six start-up runs are given, the start-up runs are on different codes, or run i_plus is missing or has stopped. With `--pushing`, it also exits non-zero when fewer than two pushing runs are given, they are on different codes or on another code than the start-up runs, their supplies differ by less than 1 mV, or a run has fewer than eight whole cycles after 2 ns. The deck itself stops with an error when no band oscillates at vdd/2.

The tuning curves of all three corners are drawn by `scripts/plot_tuning.py` into `doc/tuning_curves.png`, and `make tuning-plot` runs the bench at tt, ss and ff and then draws them.
