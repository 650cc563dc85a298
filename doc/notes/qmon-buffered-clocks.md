# qmon: readings from the clock buffers

Benches `qmon` and `qmon_tails` drive the monitor from ideal sources through one inverter a clock, stop the clocks while the hold is closed, and compare the reading with the skew set at the sources. In the analog top the four clocks come from the clkbufs on the shared bias and keep running through every conversion. Bench `qmon_buffered` drives the monitor that way, from tank-like sine sources (0.9 V common mode, 0.4 V a side, through 100 ohm) with the skew on the Q tank, and compares the reading with the skew of the rising clock edges at vdd/2, I to Q and Ib to Qb, averaged over the track phases of the same run. Its time step is held at 5 ps, because the steps of up to 15 ps that the truncation error allowed left the clock skew 0.25 degrees and the held level 0.6 codes off a run at 2 ps. At 5 ps both stay within 0.01 of it.

## Fault

Project row `qmon_read_buffered` (10 mismatch samples at tt, -10 and +10 degrees at the tanks) is missed. The figures below come from `signoff sim` of the bench on the schematics, 2026-12-25.

| Sample | -10 deg: reading, I to Q, Ib to Qb | +10 deg: reading, I to Q, Ib to Qb | Error (deg) |
|---|---|---|---|
| none | -10.50, -9.40, -9.39 | +10.50, +9.40, +9.41 | 1.11 |
| 1 | -9.25, -9.66, -8.88 | +10.50, +9.12, +9.92 | 1.38 |
| 2 | -10.50, -9.18, -10.94 | +9.25, +9.60, +7.85 | 1.40 |
| 3 | -11.00, -10.18, -9.68 | +10.00, +8.60, +9.12 | 1.40 |
| 4 | -10.25, -8.26, -7.03 | +11.75, +10.56, +11.80 | 3.23 |
| 5 | -13.25, -10.17, -9.82 | +9.25, +8.66, +9.00 | 3.43 |
| 6 | -10.50, -9.95, -9.31 | +11.50, +8.87, +9.50 | 2.63 |
| 7 | -10.75, -9.14, -7.81 | +11.75, +9.67, +11.01 | 2.94 |
| 8 | -10.25, -8.63, -9.23 | +11.75, +10.18, +9.57 | 2.18 |
| 9 | -9.50, -8.80, -9.80 | +11.50, +9.99, +8.99 | 2.51 |
| 10 | -10.50, -9.72, -7.66 | +12.00, +9.11, +11.17 | 2.89 |

## Cause

Two terms, both measured here.

1. Edges. Through its port inverters the Gilbert cell switches on every edge of the four clocks, and each counts about alike. In a copy of the detector testbench (`benches/dev/qmon_gilbert.sp`) whose Q source moves the falling edge of ck_q alone, outside sign-off on the schematics, a falling edge moved by 10 degrees moved the detector output by as much as 2.6 degrees of skew at tt, 3.1 at ss, 2.3 at ff and 2.4 to 3.8 at the four crossings. Only the rising edges clock the receiver's samplers. The clkbufs' own mismatch gives I and Q different duty cycles. In the clock records of the ten samples (20 to 34 ns of each run) the falling-edge skew of a pair differs from its rising-edge skew by up to 4.2 degrees, and no chop or exchange state cancels that.
2. Scale. Without mismatch the held level is 35.6 mV at +10 degrees at the tanks, where the clocks carry 9.40 degrees on their rising edges and 9.65 on their falling edges (falling edges from the clock record of a run of the same deck at a 2 ps step). That is 3.79 mV per degree of rising-edge skew, 9.5 % above the 3.46 mV per degree of bench `qmon`, and the reading of 10.50 is 1.12 times the rising-edge skew. The mean of the rising and falling edges accounts for 1.3 of the 9.5 %. The rest follows the clkbufs' waveform, whose duty cycle is below 50 % and whose edges differ from those of the bench's inverters.

## Attempts

Each was tried as a scratch netlist of qmon_gilbert or of a cell ahead of the swap cells in the detector testbench, at skews of ±10 degrees and with the falling edge of ck_q alone moved by 10 degrees, at tt, ss, ff and the four crossings (outside sign-off, 2026-12-25). None reached the monitor's own benches.

1. A set-reset latch in each Gilbert port behind the swap cells, set by the rising edge of one port input and reset by the rising edge of the other: the port inverters, a restoring inverter each, a pfet driver from the inverter and an nfet driver from the restoring inverter onto each latch node, a weak cross-coupled keeper and an output inverter to the Gilbert gates. The falling-edge response fell to 0.1 to 0.7 degrees at tt, ss and ff. At ss_cold the swap outputs reach only 0 to 1.2 V with edges of about 100 ps, and the first versions did not toggle. With nfet_01v8_lvt in the port and restoring inverters (port inverter 3 um, restoring inverter 1.5 and 3 um, drivers 3 and 4 um, keeper 0.5 um) it toggled at every corner, with a falling-edge response of 0.9 to 1.6 degrees (-2.6 at ss_cold). Its slope over the seven corners would need the ladder's vbn and RK shares at about 2.3 to 1 instead of 1 to 1 for a spread of ±11 %, and the detector testbench's supply rose from 0.41 to 1.69 mA against the monitor's 0.6 mA budget. Driven from the clock buffers without mismatch, with the present ladder, it read ±12.5 degrees, a held level of 41.7 mV at 10 degrees at the tanks (a run at the bench's former maximum step of 200 ps).
2. A NAND set-reset latch on the port inverters. The port inputs stay high for about 100 ps at tt, which leaves little time for two NAND delays with the Gilbert gates as load. Driving the gates itself, the latch toggled only at ff. With output inverters and NAND gates of 3 to 4 um it toggled at tt, at 1.4 to 2.4 mV a degree, but stuck at ss.
3. A latch on each clock pair ahead of the swap cells, on the full-swing clocks, in ratioed, NAND and driven forms. The ratioed and NAND forms did not toggle at 4 GHz with outputs sized to drive the swap cells. The driven form toggled, but answered the falling edge by 8.3 degrees at ss and drew 2.6 mA. Ahead of the swap cells its delay mismatch would also read as skew, as the swap gates' does.

More forms were tried on 2026-12-26 as scratch netlists in a copy of the detector testbench, whose `fall` parameter (now in `benches/dev/qmon_gilbert.sp`) moves the falling edge of ck_q alone. Each point is the mean of the four chop and exchange states at skews 0 and ±10 degrees and with that falling edge 10 degrees late, with sign-off's start-up file and corner models (outside sign-off, schematics). The present cell gives these figures:

| Corner | tt | ss | ff | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|---|
| slope (mV/deg) | 3.87 | 3.81 | 3.40 | 2.04 | 4.70 | 2.72 | 4.80 |
| falling-edge response (deg) | 2.56 | 3.13 | 2.27 | 3.87 | 2.35 | 2.82 | 2.65 |
| monitor supply (mA) | 0.41 | 0.41 | 0.41 | 0.26 | 0.47 | 0.38 | 0.46 |

4. A set-reset latch in each Gilbert port pair behind the port inverters, set by a pulse from the rising edge of one port input and reset by one from the other, so that no level of the inputs holds it. In the first form a complex gate (OR-AND-invert) on each side takes the port inverter's output and that output delayed through three inverters, and the latch drives the Gilbert gates itself. It toggled only at ff, ff_hot_low and ff_rc_high, with a falling-edge response of -1.5 to -2.1 degrees there, and drew 1.65 to 1.79 mA. In the second form (AND-OR-invert on a restored input and a four-inverter delay, nfet set stacks) the slope was 0.25 mV per degree at tt, 0.84 at ss, none at ss_cold and 1.32 at ff. At tt its restored input crossed mid-supply 73 ps after the swap output did, and the latch outputs reached only 1.28 V before the other side's pulse. In the third the latch is small and drives the Gilbert gates through an inverter: it toggled at ff alone, where the falling-edge response fell to 0.02 degrees at 1.93 mV per degree and 1.48 mA. At tt the swap outputs swing 0 to 1.56 V with edges of about 150 ps.
5. The same pulse-set latch ahead of the swap cells, on the four full-swing clocks, with output inverters of 2 and 4.5 um to drive the swap cells. Its latch nodes swung 0 to 0.9 V at tt and the detector output stayed at zero at tt, ss, ff and ss_cold, at 0.7 to 1.1 mA.
6. Port buffers of two inverters, the second with a strong pfet and a weak nfet, so that the Gilbert gates rise fast on the rising clock edges and fall slowly on the falling ones, the pair still crossing high. A falling edge still counted: 2.40 degrees at tt, 2.24 at ss and 2.45 at ff (pfet 4 um, nfet 0.42 um), and 2.78 at tt with a 6 um pfet and the nfet 0.3 um long; at ss_cold the detector gave no output.
7. A latch whose set stack conducts while the port input is high and its partner low (the partner's port inverter high), and whose reset stack the other way round, so that each window lasts most of a half period instead of a pulse. At every corner it stuck in one state: at tt the reset stack, on a swap output that reaches only 1.46 V, pulled its node down to 1.10 V against a pull-up whose pfet that same input does not turn off. The form is also wrong where the clocks overlap: the reset window waits for the set input to fall, so a falling edge counts again.
8. No latch: four steering paths on the two tails in place of the Gilbert quads, each a lower switch on one port clock and an upper switch on the inverse of the port clock that rises next (P, R, Pb, Rb in turn), so that the tail goes to outp from the rising edge of P to that of R and from Pb to Rb, and to outn for the other two quarters; no falling edge ends a quarter while the duty cycles stay within a quarter period. It holds only where P leads R, that is in the direct state with no chop and in the exchanged state with the chop, so the other two states would have to become the two remaining rotations, with the Q cell chopped too. In the direct state alone, with the true clocks through two inverters and the inverses through three: 4.31 mV per degree and a falling-edge response of -0.89 degrees at tt, -1.23 to -1.49 at ff, ff_hot_low and ff_rc_high, while at ss and ss_rc_low the slope fell to 0.57 and 1.03 and at ss_cold to none, which suggests that the 62 ps quarters are too short for the edges there (the edges at ss were not measured); 1.19 mA at tt. The swap outputs do not settle within a half period, so where a falling edge lies can move the next rising crossing; that was not separated from other causes of the remaining response.

The rising-edge function itself holds where the gates are fast enough (the third form of attempt 4 at ff). What is missing is speed: at 4 GHz a latch needs its set pulse and two gate delays inside the 125 ps between the rising edges of a pair, behind swap outputs whose edges take about as long, and every latch that toggled drew about 1.5 mA or more against the monitor's budget of 0.6 mA. The quarter-steering core of attempt 8 needs no latch, but its quarters are half as long as the Gilbert cell's half periods, and it lost its slope at the slow corners.

Every full-swing node that toggles at 4 GHz draws about C x vdd x f, some 72 uA for each 10 fF. A stage that answers the rising edges of one port input alone (the pulse or window, the latch, its output) toggles at least five or six such nodes, about 0.4 mA an input and 1.5 mA or more for the four, which is what the latches that toggled drew. The monitor's budget of 0.6 mA, of which the present cell draws 0.41 mA, leaves no room for that. A CML master-slave stage clocked single-ended by each clock could answer the rising edges alone, as the divider's CML latches run at 4 GHz at every corner, but it needs a tail for each latch and a conversion back to full swing for the swap cells. Neither the estimate nor such a stage was simulated here.

## Status

The row stays in `signoff/pending` after the eight attempts above. A port stage that answers the rising edges alone must settle inside 125 ps behind swap outputs that swing 0 to 1.2 V at ss_cold, within the monitor's 0.6 mA, and the ladder's two shares must then be refitted to its slope over the seven corners.
