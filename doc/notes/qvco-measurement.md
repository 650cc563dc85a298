# QVCO measurements

Bench `qvco` (`benches/qvco.sp`) holds the QVCO with the loads it has in the IP. The I tank drives the feedback divider (div_inbuf into div2_cml and the TSPC chain) and the Q tank drives the dummy div_inbuf. Each tank also drives two clkbuf instances into 120 fF each, with the inputs swapped for the complements. Bias comes from bias_cgm. The coils are the pi models of the loop benches (2 nH, Q = 10 at 4 GHz, 30 fF a side, the Q coil 0.2 % above the I coil). The band bits are driven through 2 kohm, and vctrl comes from a bench source, since in the IP it is the filter's output.

The deck runs one vctrl ramp for each band code and then seven start-up runs. `scripts/qvco_measure.py` reads the files they write in the run folder and prints the figures below. A corner takes 3 to 5 CPU minutes (ff is the slowest).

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

## Failures

The script exits non-zero, with the reason on stderr, when a file or column is missing, a row is not numeric, a band code is missing or given twice, a ramp does not cover the window, fewer than three samples lie within 50 mV of a point of the curve, fewer than six start-up runs are given, the start-up runs are on different codes, or run i_plus is missing or has stopped. The deck itself stops with an error when no band oscillates at vdd/2.

The tuning curves of all three corners are drawn by `scripts/plot_tuning.py` into `doc/tuning_curves.png`, and `make tuning-plot` runs the bench at tt, ss and ff and then draws them.
