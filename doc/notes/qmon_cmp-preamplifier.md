# qmon_cmp: preamplifier ahead of the StrongARM

The comparator is a continuous two-stage preamplifier followed by the StrongARM, its inverters, the NOR latch and the output buffer of the earlier cell. The first stage is a differential difference amplifier. The detector pair (MD1, MD2 on inp and inn) and the ladder pair (ML1, ML2 on refn and refp, crossed) each run on a tail of their own and sum their drain currents into one pair of 30 kΩ loads through cascodes. The second stage (MA1, MA2) drives the StrongARM's single input pair and takes its kickback. The held filter level and the ladder therefore see only gates that are biased all the time, and the StrongARM's offset is divided by the gain of both stages.

Each pair's gm is set by its own tail current, so the ladder pair keeps its gain while the common level of refp and refn moves with the code. The cascodes hold the drains of MD1 and MD2 still while the summing nodes swing with every trial code, which would otherwise reach the hold capacitors through the gate-drain capacitance of the 8 µm devices. The cascode gates sit on vdd, which is why they are low-vt devices (note "qmon_cmp: cascode headroom").

The monitor does not bring vbn to this cell, so the tails are mirrored from a local reference, about 8 µA at tt from vdd through RB into MBD. With en low, MBS opens the reference and MBO holds the mirror gates at vss, and the cell draws leakage only.

## Devices

| Device | Type | W / L (µm) | Purpose |
|---|---|---|---|
| MBS | pfet_01v8 | 0.84 / 0.15 | supply switch of the reference, on while en is high |
| RB | res_high_po | 0.35 / 120 | about 120 kΩ, sets the reference |
| MBD | nfet_01v8 | 2 / 2 | mirror diode |
| MBO | nfet_01v8 | 0.42 / 0.15 | holds the tails off while en is low |
| MTD, MTL | nfet_01v8 | 4 / 2, 2 fingers | tails of the detector and ladder pairs, 16 µA each at tt |
| MTA | nfet_01v8 | 2 / 2 | tail of the second stage, 8 µA at tt |
| MD1, MD2, ML1, ML2 | nfet_01v8 | 8 / 1, 2 fingers | first-stage pairs, sized for matching |
| MKD1, MKD2, MKL1, MKL2 | nfet_01v8_lvt | 4 / 0.5 | cascodes, gates on vdd |
| RL1, RL2 | res_high_po | 1 / 90 | first-stage loads, about 30 kΩ |
| MA1, MA2 | nfet_01v8 | 4 / 0.5 | second-stage pair |
| RA1, RA2 | res_high_po | 0.35 / 50 | second-stage loads, about 50 kΩ |
| M1, M2 | nfet_01v8 | 2 / 0.3 | StrongARM input pair, now on drivep and driven |

The StrongARM's ladder pair (M3, M4) is gone. Its clocked tail, latch devices and resets are those of the earlier cell. The new nets carry wire loads of 3 fF (sump, sumn, bias) and 2 fF (drivep, driven).

## Results

The testbenches run from a folder two levels below the work tree that holds `header.spice` and `cells.spice` (the netlist of bias_cgm), with `SPICE_USERINIT_DIR` pointing at a `.spiceinit` holding signoff's settings, for example `SPICE_USERINIT_DIR=../init ngspice -b ../../../benches/dev/qmon_cmp.sp`. The corner headers load the kit's tt, ss or ff section with the passive corners, temperature and vdd of the sign-off corners. A mismatch draw loads section tt_mm with `.param MC_MM_SWITCH=1` and `.option seed=N`.

| Figure | tt | ss | ff | Testbench |
|---|---|---|---|---|
| offset, nominal devices (µV, resolution 64 µV) | 28 | 26 | 30 | `qmon_cmp.sp` |
| offset over 20 mismatch draws, seeds 1 to 20 (mV) | standard deviation 3.61, mean 0.80, largest 7.36 | | | `qmon_cmp_mismatch.sp` |
| overdrive either way at codes 16 and 17 (mV) | +1.60, -1.29 | +1.60, -1.21 | +1.60, -1.36 | `qmon_cmp.sp` |
| strobe to StrongARM outputs 0.9 V apart, with that overdrive (ps) | 254, 261 | 361, 374 | 180, 183 | `qmon_cmp.sp` |
| strobe to out at 0.9 V, with that overdrive (ps) | 630, 455 | 844, 629 | 479, 339 | `qmon_cmp.sp` |
| strobe to out at the offset (ps) | 738 | 991 | 545 | `qmon_cmp.sp` |
| first-stage gain of the detector pair | 3.91 | 3.28 | 4.52 | `qmon_cmp_gain.sp` |
| gain of the detector pair to the StrongARM inputs | 14.6 | 9.8 | 19.9 | `qmon_cmp_gain.sp` |
| detector pair over ladder pair, codes 0 to 31 | 0.9973 to 1.0014 | 0.9938 to 1.0034 | 0.9992 to 1.0006 | `qmon_cmp_gain.sp` |
| detector pair over ladder pair at code 16, 20 mismatch draws | 0.985 to 1.016 | | | `qmon_cmp_gain.sp` |
| supply with en high, strobed every 32 ns (µA) | 49.6 | 40.8 | 60.8 | `qmon_cmp.sp` |
| supply with en low, operating point (nA) | 1.6 | 31 | | a deck not kept |

The mismatch draws put the whole comparator's input-referred offset at 3.6 mV (standard deviation), against about 36 mV for the earlier comparator in a testbench of the same kind. The held filter level and the ladder's own mismatch are left out, because the testbench reads the input and the threshold at the comparator's pins. The draws of offset and of the ratio at code 16 were run before the ladder's reference was last changed, which moves the ladder's common level by a few mV. The gain ratio is read at the ladder's own common level at each code, with the detector at the level of code 16. In a copy of the monitor bench's deck cut short after the first hold, the detector's common level sat 30 mV below that level at ss, 4 mV above it at tt and 30 mV above it at ff. The overdrive is 1.6 mV above the threshold of code 16 and the rest of a step below that of code 17. The StrongARM resolves it well inside the bench's 0.5 ns step guard, and the rest of the time to out is the latch and the output buffer, so GUARD_SPAN is left at 0.5 ns. The supply figure with en high holds the strobe activity. The figure with en low in `qmon_cmp.sp` (100 to 200 nA) holds the strobe gates, which keep switching in that testbench.

Bench qmon (`signoff sim signoff/cadquadclock.toml qmon --corner C --samples 0 -j 1`, the three corners at once) with this comparator and the ladder of note "qmon_ladder: step over the corners" gave the following.

| Figure | tt | ss | ff |
|---|---|---|---|
| readings at -10, -5, 0, 5, 10° | -10.50, -5.50, 0.00, 5.50, 10.50 | -9.50, -5.00, 0.00, 4.50, 9.50 | -10.50, -4.50, 0.50, 4.50, 10.50 |
| read_error_deg | 0.50 | 0.50 | 0.50 |
| scale of the readings, reading per degree | 1.060 | 0.950 | 1.020 |
| analog scale, detector slope over step | 1.053 | 0.949 | 1.051 |
| detector slope (mV/deg) | 3.04 | 2.66 | 3.11 |
| ladder step (mV) | 2.887 | 2.807 | 2.963 |
| held level moved during a conversion (codes, largest) | 0.012 | 0.009 | 0.014 |
| CPU of a run, three runs and one testbench sharing the machine (s) | 473 | 436 | 467 |

The held level moved by at most 0.014 codes over the five strobes of a conversion, against 0.06 codes with the StrongARM on the hold capacitors. The scale error at ±10° is at most 0.5° before quantisation. Run alone on the machine, bench qmon at tt cost 463 s of CPU, as it did with the earlier comparator, which is above the 450 s aimed at.

## Mismatch samples

The ten mismatch samples of bench qmon (`signoff sim signoff/cadquadclock.toml qmon --corner tt --samples 10 -j 4`) read the following, so row qmon_read_mismatch is met in every sample. The run folders hold the logs (`tt_sample_N/command.log`).

| Sample | read_error_deg | at skew (deg) | readings at -10, -5, 0, 5, 10° | codes c00, c01, c10, c11 at 0° | CPU (s) |
|---|---|---|---|---|---|
| 1 | 2.00 | +10 | -8.75, -4.75, -0.25, +3.75, +8.00 | 12, 16, 15, 14 | 473 |
| 2 | 1.25 | +10 | -9.00, -4.50, +0.00, +4.50, +8.75 | 15, 17, 17, 15 | 476 |
| 3 | 0.75 | -10 | -9.25, -4.25, +0.75, +5.75, +10.25 | 19, 23, 20, 19 | 474 |
| 4 | 2.25 | +10 | -10.50, -5.00, +0.50, +6.50, +12.25 | 15, 16, 15, 14 | 485 |
| 5 | 1.25 | -10 | -11.25, -6.25, -0.50, +5.25, +10.00 | 16, 23, 22, 19 | 479 |
| 6 | 1.00 | -10 | -11.00, -6.00, -0.25, +5.00, +10.25 | 15, 15, 13, 18 | 482 |
| 7 | 2.25 | -5 | -12.00, -7.25, -2.25, +3.50, +8.75 | 15, 17, 22, 19 | 488 |
| 8 | 1.50 | +10 | -11.00, -5.25, +0.25, +5.75, +11.50 | 13, 16, 17, 11 | 468 |
| 9 | 1.00 | -10 | -9.00, -4.25, +0.75, +5.75, +10.75 | 13, 16, 13, 13 | 471 |
| 10 | 2.25 | +10 | -11.50, -5.75, +0.25, +6.25, +12.25 | 16, 16, 14, 17 | 466 |

Every sample stays within the codes at skew 0 (11 to 23), and the mean of the four codes there lies within 4.25 codes of 16. The largest errors now come from the scale. The held levels at ±10° give detector slopes from 2.49 to 3.26 mV/deg over the samples (3.04 nominal), while the ladder step moves only from 2.78 to 2.99 mV, so the spread of the scale (0.83 to 1.17) is the detector's. Sample 7 still reads -2.25° at skew 0, where its chop-low conversions read 15 and 17 and its chop-high ones 22 and 19, the term that reverses with the chop and is not an offset. The ten runs shared the machine four at a time.
