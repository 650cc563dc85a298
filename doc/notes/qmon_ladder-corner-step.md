# qmon_ladder: step over the corners

With the new comparator and the ladder string carrying two vbn units through units of 26 load resistors, bench qmon read ±9.5° at tt, ±6.5° at ss and ±11.5° at ff for skews of ±10°, so row qmon_read failed at ss (3.5°). The comparator no longer adds its own 5 to 10 % (note "qmon: reading error terms"), and the Gilbert cell's larger upper quads cut its slope at ss more than at tt. The held levels gave detector slopes of 3.03, 2.66 and 3.09 mV/deg at tt, ss and ff against steps of 3.21, 3.87 and 2.74 mV, an analog scale of 0.945, 0.687 and 1.129. The step follows the resistor corner, because vbn holds the string current at about 42 µA at every corner, while the detector does not. The ratio of 1.64 between ff and ss leaves about ±2.4° at ±10° with the best number of units, before quantisation, so the units alone cannot centre it.

The string current now comes from a reference of the ladder's own, about 9 µA at tt from vdd through MKE and RK (100 kΩ) into MKD, mirrored 3.5 times by MK on kmir. The step is that current times a load unit, so it no longer follows the resistor corner but vdd less a gate-source voltage, which is low at ss (1.71 V, 125 °C) and high at ff, as the detector slope is. vbn is no longer used in the cell, and its pin was removed.

| Figure | tt | ss | ff |
|---|---|---|---|
| step (mV, ladder operating points at codes 15 and 17) | 2.89 | 2.81 | 2.96 |
| ladder supply (µA, 41.7, 42.6 and 42.1 before) | 47.2 | 38.7 | 57.7 |

The width of MK centres the scale between ss and the other two corners. Bench qmon then read an analog scale of 1.053, 0.949 and 1.051 at tt, ss and ff (note "qmon_cmp: preamplifier ahead of the StrongARM"). Over the 20 mismatch draws of the comparator testbench (tt_mm, seeds 1 to 20) the step had a standard deviation of 2.0 %, with MK at 7.6 µm before its width was trimmed to 7 µm.

## Reference switch

The first reference had an nfet switch (0.42 µm) between RK and MKD with its gate on en, beside a vbn mirror of 2.75 µm that carried about a quarter of the current. Its gate sat only about 1 V above its source, so it dropped 0.19 V at tt and up to 0.43 V in a mismatch draw, and the reference current followed the switch's own threshold. The ten mismatch samples of bench qmon (`signoff sim signoff/cadquadclock.toml qmon --corner tt --samples 10 -j 4`) then read steps from 2.34 to 3.17 mV, and sample 4 read 3.75° with a step 21 % below nominal. The switch is now a 1 µm pfet driven from an en inverter. The vbn mirror was dropped, because its step followed the resistor corner and its mismatch to the bias cell's diode added to the spread of the step.

## Mirror length

A mirror of 4 µm long devices (MKD 4 µm, MK 15.2 µm wide) matched the step to 0.5 % over the same draws, but its gates carry about 0.4 pF behind the diode's 14 kΩ, some 6 ns. Each code change moves kmir, which reaches the mirror gates through MK's gate-drain capacitance, and at ss the ladder then stood 0.24 codes off its line at the strobes, against the bench's 0.2, so that run stopped at its first skew. MKD and MK are 1 µm long, as the vbn mirror was.

## Clock edges

The rebuilt clkbuf drives its output with an nfet_01v8_lvt of 14 um against a pfet_01v8 of 36 um, where the former driver was 12 um against 40 um of standard devices, so the falling edge is now faster than the rising one. With the monitor bench's clock drivers changed to the new output stage and the ladder unchanged, bench qmon read ±8.50° at tt, ±8.50° at ss and -9.00 and +9.25° at ff for skews of ±10° (signoff sim, 2026-12-22), a scale of about 0.85 to 0.91 where it had been 0.95 to 1.06. The detector slope fell with the edge shape at every corner by about the same share, so the ladder's string sink MK was narrowed from 7 to 6 µm (3 times MKD instead of 3.5), which lowers the step by 14 %.
