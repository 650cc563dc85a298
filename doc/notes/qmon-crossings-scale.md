# qmon: reading scale at the corner crossings

The reading is the detector slope divided by the ladder step. With the ladder string fed from its own RK reference, bench qmon met row qmon_read at tt, ss and ff (read_error_deg 0.5 each, readings of about ±10.5, ±9.5 and ±10.5 at ±10°), but not at the four crossings (signoff sim, 2026-12-22, schematic cells).

| Crossing | Process, vdd, temperature, passives | Reading at -10 / +10° | read_error_deg |
|---|---|---|---|
| ss_cold | ss, 1.71 V, -40 °C, high | -4.50 / +4.50 | 5.5 |
| ff_hot_low | ff, 1.71 V, 125 °C, low | -15.50 / +15.50 (codes at the ends) | 5.5 |
| ss_rc_low | ss, 1.71 V, 125 °C, low | -13.00 / +12.75 | 3.0 |
| ff_rc_high | ff, 1.89 V, -40 °C, high | -7.50 / +7.50 | 2.5 |

## Cause

The Gilbert tail is a mirror of vbn, and bias_cgm sets vbn for a constant gm, so the tail current goes as 1/(µR²) and the tail current times a load unit as 1/(µR). At tt, ss and ff the temperature and the passives move together and the two factors cancel, so the tail stays at 44 to 46 µA. At the crossings they add. The RK reference of the ladder follows neither, and its step stays within 2.20 to 2.57 mV.

| Figure | tt | ss | ff | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|
| tail current of one core (µA) | 44.1 | 44.7 | 45.7 | 31.3 | 65.4 | 71.7 | 30.1 |
| tail current times a load unit, relative to tt | 1.00 | 1.20 | 0.88 | 0.78 | 1.35 | 1.45 | 0.77 |
| ladder step (mV) | 2.42 | 2.37 | 2.48 | 2.28 | 2.20 | 2.27 | 2.57 |
| slope over tail current times load, relative to tt | 1.00 | 0.75 | 1.25 | 0.58 | ≥ 1.05 | 0.80 | 0.99 |

The currents and steps are operating points of bias_cgm and qmon_ladder alone with each corner's models, outside sign-off. The slopes are the bench readings times the bench steps. The last row shows that the detector does not follow its tail current and load alone. Its slope also rises with the supply and falls with the resistor corner, and at ss it falls further when cold. With the Gilbert cell as it was, a ladder step from a vbn mirror alone would read about 8.4° at ss and 13.9° at ff, and the best sum of a vbn mirror and the RK reference still leaves ±3.7° before quantisation.

The shares were sized with short runs of the bench deck at a skew of -10°, stopped after the first tracked filter level, and with the ladder's operating point. These scratch runs agree with the bench readings within 0.5°.

## Attempts

Every attempt used the same Gilbert change. The port buffer nfets are 2 µm wide instead of 1 µm, which lowers the buffer threshold on the slow edge from the swap gate, and the lower and upper quads are nfet_01v8_lvt. Together they raised the held filter level by a third at tt and by 60 % at ss_cold.

1. Ladder string from a replica of the bias_cgm core inside the ladder, two core currents into the diode MKD (4 µm), MK 4.1 µm. vbn has no pin on the ladder, so the replica stands in for it.
2. As 1, with the string current split into two shares that add in MKD: the replica (MRP3 14 µm) and a current through RK (0.35 by 17 µm) and a second diode MKX from vdd less two gate-source voltages. MKD 8 µm, MK 8.4 µm. The threshold share follows the supply and the threshold, which the slope follows beyond its tail current.
3. As 2, with the replica core at half the area (L = 0.5 µm), a start-up pull-up of 4 µm length instead of 10 µm and a minimum kick device, and MK 8.6 µm.

| Attempt | tt | ss | ff | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|
| 1 | not run | not run | ±13.50, 3.5 | not settled | ±10.50, 0.5 | not run | not run |
| 2 | not run | not run | not run | not settled | not run | not run | not run |
| 3 | ±10.50, 0.5 | ±8.50, 1.5 | ±11.50, 1.5 | ±8.50, 1.5 | ±11.00, 1.0 | ±11.50, 1.5 | ±8.50, 1.5 |

Each cell gives the readings at ±10° and read_error_deg. Attempt 1 failed at ff, because the step no longer carries the supply dependence that the RK reference gave. At ss_cold the ladder stood 1.35 codes off its line against the bench's 0.2. The replica core with 1 µm devices and the 10 µm start-up pull-up needs some 60 ns after enable to reach its current at ss_cold, and at the first ladder level of the run (56 ns) the step was still 19 % short. Attempt 2 stopped at ss_cold for the same reason (0.83 codes off the line). A transient of the ladder alone at ss_cold gave 96 % of the final step 25 ns after enable and 99.5 % after 35 ns with the core of attempt 3.

## Runs

Every figure in this note comes from the schematics. The bench runs are `signoff sim` with `--samples 0` and one thread, on 2026-12-22.

| Attempt | Runs (UTC start) | Corners |
|---|---|---|
| 1 | 03:57 | ss_cold, ff_hot_low, ff |
| 2 | 03:58 | ss_cold |
| 3 | 04:06 | ss_cold, ff_hot_low, ss_rc_low, ff |
| 3 | 04:16 | tt, ss, ff_rc_high |

A run takes 450 to 550 s of CPU time for the five skews.

Attempt 3 meets row qmon_read at all seven corners, and the schematics carry it.

## Mismatch

The replica and the threshold share add their own mismatch to the step. Over 20 mismatch draws of the ladder's operating point at tt (code 24, seeds 1 to 20) the step had a standard deviation of 8.7 % with the cells of attempt 3, against 2.1 % with the RK reference. The same core at 1 µm length gave 4.6 % and at 2 µm length with twice the widths 2.9 %, but a larger core starts more slowly.

Row qmon_read_mismatch (worst of ten samples at tt, at most 2.5°, 2.0 with the RK reference) was run with attempt 3 from 04:26 UTC (`signoff sim signoff/cadquadclock.toml qmon --corner tt -j 4`, 2026-12-22), and only part of it had finished when this note was written. The nominal tt run read ±10.50 (0.5). Samples 1, 2 and 3 read -8.75 / +8.00 (2.0), -8.25 / +8.50 (1.75) and -8.50 / +11.25 (1.5). At -10°, samples 4 to 7 read -11.00, -10.75, -11.00 and -8.25. Samples 8 to 10 had not run, so the row is not yet met.

## Open points

- The replica core needs more area for matching and a faster start-up at the same time. A start-up that holds the core at its current until the first conversion, or a core current that settles within 25 ns at 2 µm length, would allow the larger core.
- The threshold share carries only 80 mV across RK at ss_cold (6 µA), so its mismatch weighs most there. No mismatch samples were run at the crossings.
- The quads are nfet_01v8_lvt now. Their mismatch and the upper quads' offset, which is not chopped, are covered by the tt samples only.
- The ladder draws 122 µA while enabled at tt, against 41 µA with the RK reference.
