# Corner crossings

The sign-off corners join each transistor corner to one end of the supply and temperature ranges and to the passive corner that moves with it. ss runs at 1.71 V and 125 C with resistors and capacitors high, and ff at 1.89 V and -40 C with both low. The specification allows any supply from 1.71 to 1.89 V and any temperature from -40 to 125 C, and the passive corners do not follow the transistors. The crossings below take the other pairings. Each block's shortest bench is run once at every crossing, outside CI, before the corners count as closed. A block that stops working or misses a row there must be mended and kept as a row of its own, or listed under open cases.

## Crossings

| Name | Process | vdd (V) | Temperature (C) | Resistors and capacitors | What it exposes |
|---|---|---|---|---|---|
| ss_cold | ss | 1.71 | -40 | high | highest thresholds with the least headroom |
| ff_hot_low | ff | 1.71 | 125 | low | fast devices, hot and at the low supply |
| ff_rc_high | ff | 1.89 | -40 | high | passives against the transistors, lowest bias current and band frequencies |
| ss_rc_low | ss | 1.71 | 125 | low | passives against the transistors, highest pump current and band frequencies |

ss_cold is run at 1.71 V. At -40 C the thresholds rise, most of all in pfet_01v8, and a cell that stacks a pfet and an nfet gate-source drop across the supply loses its headroom first at the low end of the supply. At 1.89 V that case would be hidden. The bias, for example, starts at this corner at 1.8 V and not at 1.71 V.

The crossings have their own configurations in signoff/crossings, one for the IP and one for the drawn divider front end, which the CI run over signoff/*.toml does not reach. Both include the sign-off limits, so every figure is judged against the limit of its sign-off row, and they hold only the benches that are run here.

## Benches

| Bench | Blocks judged | Loads and support | Rows |
|---|---|---|---|
| qvco | qvco_core (two copies), bias_cgm | div_inbuf ×2, div2_cml, cml2cmos, tspc_div16, tspc_div2, clkbuf ×4 with 120 fF, coils | tuning_low, tuning_high, band_overlap, band_reach, quadrature_sense |
| pump | bias_cgm, refbuf, pfd_tspc, pump, filter, park (held open) | qvco_core for Kvco and port capacitance, div_inbuf and clkbuf as tank load, tspc_div2 on fb | ref_spur |
| quad | clkbuf ×4 into 120 fF, qvco_core | the divider, bias_cgm, the monitor's swap cells, coils | clock_swing, quad_error_corners |
| qmon | the quadrature monitor | bias_cgm, clock drivers of the clkbuf output stage into 120 fF, the monitor sequencer in d_cosim | qmon_read |
| frontend | div_inbuf, div2_cml (extracted) | bias_cgm, cml2cmos into a MIM load for tspc_div16 | divider_range |
| loop10 | the whole loop, the only bench for tspc_div16, tspc_div2 and cml2cmos in the feedback chain | logic outputs at manual levels | power, loop10_count, loop10_correction |
| model | the loop filter and the fitted loop, over the control window of bands 0 and 7 | every block measured on transistors for the fit | phase_margin |

Every bench is run with div_inbuf and div2_cml extracted and the other cells on their schematics. Bench model is run at the crossings for the filter's phase margin, because the passives there do not follow the transistors. It is run by hand (`signoff sim signoff/crossings/cadquadclock_crossings.toml model --corner NAME --samples 0 -j 1`) and not by `make crossings`. The noise, settle and loop benches are not block benches and are not run at the crossings.

`make crossings` runs the four crossings side by side, each with its benches one after another and loop10 last. Each run is `signoff sim CONFIG BENCH --corner NAME --samples 0 -j 1 --out build/crossings/BENCH.NAME`, so each bench and crossing gets a folder of its own, and spec/table.md there holds its table. `--samples 0` leaves out the mismatch rows of benches pump, quad and qmon, which would otherwise run their samples at every crossing.

## Results

| Bench | Row | Limit | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|
| qvco | tuning_low (GHz) | at most 3.90 | 3.492 | 3.878 | 3.481 | 3.876 |
| qvco | tuning_high (GHz) | at least 4.10 | 4.268 | 4.601 | 4.278 | 4.618 |
| qvco | band_overlap (MHz) | at least 0 | 118.8 | 141.1 | 134.8 | 153.2 |
| qvco | band_reach (MHz) | at least 70 | 83.1 | 95.4 | 88.8 | 100.2 |
| qvco | quadrature_sense | at most 0 | 0 | 0 | 0 | 0 |
| pump | ref_spur (dBc) | at most -42 | -74.09 | -77.99 | -77.13 | -79.50 |
| quad | clock_swing (%) | at least 90 | 98.2 | 100.2 | 103.6 | 94.0 |
| quad | quad_error_corners (deg) | at most 6 | 1.86 | 1.26 | 1.93 | 1.39 |
| qmon | qmon_read (deg) | at most 2.5 | 1.5 | 1.5 | 1.5 | 1.5 |
| frontend | divider_range (GHz) | at least 4.4 | 5.0 | 6.0 | 6.0 | 6.0 |
| loop10 | power (mW) | at most 36 | 19.51 | 32.39 | 27.87 | 29.16 |
| loop10 | loop10_count | exactly 32 | 32 | 32 | 32 | 32 |
| loop10 | loop10_correction | at least 1 | 1 | 1 | 1 | 1 |
| model | phase_margin (deg) | at least 50 | 66.7 | 68.2 | 51.4 | 67.7 |

Every value is met, so every block works and meets its rows at every crossing. A divider range of 6.0 GHz is the top of its sweep. The power row is set at tt alone in the sign-off, and it is judged here against the same 36 mW.

Bench quad keys the band on the supply, so with the passives low it runs the tanks at 4.33 GHz (ff_hot_low) and 4.35 GHz (ss_rc_low), above any frequency that the loop locks to, and the swing there is a bound on the swing at 4 GHz. In loop10 the band search picked band 2 at ss_cold, band 7 at ff_hot_low and ss_rc_low, and band 1 at ff_rc_high, with vctrl preset between 0.80 and 0.93 V. Ten cycles after a 50 ps step of the reference either way the offset was 0.4 to 0.8 ps at ss_rc_low, 2.6 to 2.9 ps at ff_hot_low, 10.4 to 10.8 ps at ss_cold and 12.1 to 13.1 ps at ff_rc_high, where the pump current is lowest. These loop10 figures come from runs of the deck that starts the reference on the first settled feedback edge, at 13.5 to 13.7 ns, or 24.9 ns at ss_cold (note "loop10: first feedback interval at ff").

The monitor read the injected skews of ±10 degrees as ±8.50 at ss_cold, ±11.50 at ff_hot_low, ±11.50 at ss_rc_low and ±8.50 at ff_rc_high. With a ladder whose string current came from a resistor reference alone, it had read ±4.50, ±15.50, -13.00 and +12.75, and ±7.50 there, and missed its row at ss_cold, ff_hot_low and ss_rc_low. The Gilbert cell's slope follows the constant-gm bias of its tail and the supply, which move apart at the crossings, so the ladder's string current adds a mirror of vbn to a share that follows vdd less two gate-source voltages (notes "qmon: reading scale at the corner crossings" and "qmon: reading scale and clock path mismatch over the mismatch run").

## Runs

Every run below is a `signoff sim` of 2026-12-22 from `make crossings`, started at 03:00 UTC, except qvco at ff_rc_high, which was run again after the operating-point mend below, quad and qmon, which were run again on 2026-12-25 with the vbn ladder and the wider swap gates in a working copy, and loop10, which was run again at every crossing at 07:11 and 07:27 UTC with the deck that starts the reference on a settled feedback edge. The wall time is read from the first and last file that the run wrote, with every core busy.

| Bench | Started (UTC) | Wall minutes a run | Exit |
|---|---|---|---|
| qvco | 03:00, ff_rc_high 03:35 | 2.3 to 4.0 | 0 |
| pump | 03:04 to 03:20 | 1.9 to 2.7 | 0 |
| quad | 2026-12-25 08:54 | 3 | 0 |
| qmon | 2026-12-25 08:25 | 4.5 to 6.2 | 0 |
| frontend | 03:20 to 03:36 | 3.5 to 5.0 | 0 |
| loop10 | 07:11 to 07:27 | 5 to 8 | 0 |

The first qvco run at ff_rc_high stopped in the operating point of its band 2 ramp, where the weak latch of cml2cmos sits on its balance point with the converter's inputs balanced (note "cml2cmos: operating point at ff and -40 C"). Benches qvco and quad now set that latch with an .ic. qvco was run again at ff_rc_high and quad at every crossing with it, and quad gave the same figures as before the mend.

The phase margin comes from bench model on the resized filter (R1 3.9 kohm, C1 168 pF), `signoff sim` at 21:02 UTC, and at ss_cold at 21:11 UTC after the mend below. Its worst point at ff_rc_high is band 7 at 0.4 V, where the filter's zero sits highest with the passives high and Kvco is lowest. The unity-gain frequency at the lock point was 1.66 MHz at ss_cold, 2.51 at ff_hot_low, 1.63 at ff_rc_high and 2.64 at ss_rc_low, where the pump current is highest (599 uA). The loop_bandwidth row is set at tt alone.

## Open cases

None. Bench model first stopped at ss_cold in its divider measurement, which took the median of two feedback intervals, one of them the divider's slow start, and read a ratio of 32.23. It now leaves the first interval out. The cases mended since the previous run of the crossings are recorded in their notes. clkbuf and cml2cmos gave no output at ss_cold and now have a CML stage ahead of their AC-coupled inverters (notes "clkbuf: ratioed inverter DC-coupled to the pre-amplifier" and "cml2cmos: gain stage for ss, -40 C and 1.71 V"). Band 7 reached 63.7 and 67.1 MHz below its frequency at vdd/2 at ss_cold and ff_rc_high, and the lowest varactor section is now half as large again as the others (note "qvco: band reach at -40 C with the capacitors high"). The monitor's reading missed at three crossings, and its ladder now tracks the detector's bias (note "qmon: reading scale at the corner crossings"). No mismatch samples were run at the crossings.
