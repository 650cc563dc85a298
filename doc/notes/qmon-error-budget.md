# qmon: reading error terms

The reading is the mean of the four signed codes, so its error splits into a scale error, the quantisation of four whole codes, and what is left of the offsets. The figures below come from bench qmon on the schematics, one signoff sim a corner with five skews, on the final cells (26 units a ladder step, 8.1 µm mirror, 30 ns of tracking after each switch). The scale and offset come from a straight line through the five readings, the quantisation from the readings' distance to that line. The analog figures use the held filter levels at the first strobe of each conversion and the ladder step fitted from the strobes.

| Term | tt | ss | ff |
|---|---|---|---|
| readings at -10, -5, 0, 5, 10° | -11.0, -5.5, 0.0, 5.5, 11.0 | -9.0, -4.5, -0.5, 4.5, 9.0 | -11.5, -5.5, 0.0, 5.5, 11.5 |
| read_error_deg | 1.00 | 1.00 | 1.50 |
| scale, reading per degree | 1.100 | 0.900 | 1.140 |
| scale error at ±10° (deg) | +1.00 | -1.00 | +1.40 |
| quantisation, largest distance from the line (deg) | 0.00 | 0.40 | 0.20 |
| offset residue, reading at 0° on the line (deg) | 0.00 | -0.10 | 0.00 |
| detector slope (mV/deg) | 3.35 | 3.18 | 2.94 |
| ladder step (mV) | 3.20 | 3.86 | 2.73 |
| analog scale, detector slope over step | 1.048 | 0.822 | 1.076 |
| comparator, input pair over ladder pair | 1.050 | 1.095 | 1.059 |

Scale is the largest term. The detector slope moves by only -5 and -12 % from tt, but the ladder step follows the resistor corner and the bias current, +21 % at ss (res high, 125 °C) and -15 % at ff. The Gilbert cell's efficiency falls at ss and rises at ff, which cancels the resistor corner in the detector but not in the ladder. The comparator adds about 5 % at every corner (the ss figure also holds quantisation), because the common level of refp and refn follows the code (refp moves over 24 steps and refn over 7), so at low codes it sits tens of mV below the held filter level and the ladder pair has less gm than the input pair. A step of 26 load units with the mirror at 8.1 µm puts the analog scale errors at ss and ff, with the comparator's 5 %, at about -1.3 and +1.35° at ±10°.

The mean of four codes resolves a quarter degree, but the two exchange states of each chop state quantise alike whenever they hold nearly the same level, as they did at every skew (port term within 0.08 codes), so the quantisation error is bounded by 0.5° rather than 0.25°. The offsets of the detector and the comparator cancel in the reading as long as no conversion leaves the 32 codes. With the nominal devices the common offset stayed within 0.05 codes and the intercepts within 0.1°. The held level moved by at most 0.06 codes over the five strobes of a conversion, and the sampled ripple is at most 0.035 steps.

Summed at the worst corner (ff at ±10°), scale 1.40, quantisation up to 0.50, offset 0.05 and hold 0.02 give 1.97° against the 2.5° limit, with 1.50° read. The mismatch samples are another matter, see the note on offsets against the code range.

The comparator, the ladder's bias and the Gilbert cell's upper quads have since changed (note "qmon: offsets against the code range", third attempt), which removed the comparator's 5 % and moved the corner scales to 1.05, 0.95 and 1.05. The datasheet gives the terms of the present cells.
