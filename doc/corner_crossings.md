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
| frontend | div_inbuf, div2_cml (extracted) | bias_cgm, cml2cmos into a MIM load for tspc_div16 | divider_range |
| loop10 | the whole loop, the only bench for tspc_div16, tspc_div2 and cml2cmos in the feedback chain | logic outputs at manual levels | power, loop10_count, loop10_correction |

Every bench is run with div_inbuf and div2_cml extracted and the other cells on their schematics. The quad and qmon benches are not built yet, so the quadrature error and the monitor reading are left for a later run. The model, settle and loop benches are not block benches and are not run at the crossings.

Each bench is run at each crossing on its own with `signoff sim CONFIG BENCH --corner NAME --samples 0 -j 1 --out build/crossings/BENCH.NAME`. Every call empties its out folder, so each bench and crossing gets a folder of its own, and spec/table.md there holds its table. `--samples 0` leaves out the mismatch row of bench pump, which would otherwise run ten samples at every crossing. loop10 runs last because it is the longest.

## Results

| Bench | Row | Limit | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|
| qvco | tuning_low (GHz) | at most 3.90 | stops | 3.878 | 3.512 | 3.881 |
| qvco | tuning_high (GHz) | at least 4.10 | stops | 4.578 | 4.276 | 4.601 |
| qvco | band_overlap (MHz) | at least 0 | stops | 126.7 | 105.5 | 137.7 |
| qvco | band_reach (MHz) | at least 70 | stops | 90.3 | 67.1, missed | 96.6 |
| qvco | quadrature_sense | at most 0 | stops | 0 | 0 | 0 |
| pump | ref_spur (dBc) | at most -42 | void | -78.54 | -78.70 | -80.54 |
| frontend | divider_range (GHz) | at least 4.4 | 0, missed | 6.0 | 6.0 | 6.0 |
| loop10 | power (mW) | at most 36 | stops | 30.90 | 23.70 | 25.40 |
| loop10 | loop10_count | exactly 32 | stops | 32 | 32 | 32 |
| loop10 | loop10_correction | at least 1 | stops | 1 | 1 | 1 |
| quad | quad_error_corners (deg) | at most 6 | no clock edge, bias mended | 1.188 | 1.635 | 1.289 |

Every value not marked is met. The ss_cold column holds the runs made before the bias mend, except quad, and the section below gives ss_cold after it. A value of 6.0 GHz for the divider is the top of its sweep. "Stops" means that the bench found no oscillation or no feedback edge, and "void" that the bench printed a figure from a dead tank (note "bias_cgm: no start at ss, -40 C and 1.71 V"). The power row is set at tt alone in the sign-off, and it is judged here against the same 36 mW.

In loop10 the band search picked band 7 at ff_hot_low and ss_rc_low and band 1 at ff_rc_high, with vctrl preset between 0.83 and 0.92 V. After a 50 ps step of the reference either way, the offset had fallen to under 2.5 ps within ten cycles at ff_hot_low and ss_rc_low and to about 19 ps at ff_rc_high, where the pump current is lowest. The highest power, 30.90 mW at ff_hot_low, is above the 29.6 mW of the sign-off corner ff (signoff sim, 2026-12-21 05:31 UTC) despite the lower supply, and stays within the 36 mW limit.

The lowest frequency of band 7, the top code, is 3.878 GHz at ff_hot_low and 3.881 GHz at ss_rc_low, so the coverage row is met there with 19 to 22 MHz to spare. The pump's current follows the resistor corner, from 243 uA at ff_rc_high to 602 uA at ss_rc_low, with an up and down mismatch of -0.40 to -1.22 %. The phase margin at those currents comes from bench model, which is not run here.

## ss_cold after the bias mend

The start-up device of bias_cgm now feeds ncore from vdd in the schematic (note "bias_cgm: no start at ss, -40 C and 1.71 V"). Every run started from 08:50 on holds that netlist, which gives the same operating point as before at every other corner. qvco, frontend and pump were run again at ss_cold with it.

| Bench | Row | Limit | ss_cold, bias mended | Run |
|---|---|---|---|---|
| qvco | tuning_low (GHz) | at most 3.90 | 3.525 | signoff sim, 09:27 |
| qvco | tuning_high (GHz) | at least 4.10 | 4.277 | signoff sim, 09:27 |
| qvco | band_overlap (MHz) | at least 0 | 92.4 | signoff sim, 09:27 |
| qvco | band_reach (MHz) | at least 70 | 63.7, missed | signoff sim, 09:27 |
| qvco | quadrature_sense | at most 0 | 0 | signoff sim, 09:27 |
| pump | ref_spur (dBc) | at most -42 | -73.90 | signoff sim, 09:28 |
| frontend | divider_range (GHz) | at least 4.4 | 0, missed | signoff sim, 09:27 |

Bench quad at ss_cold, with the bias mended and the monitor's inputs as loads (signoff sim, 10:04), ran both tanks, but the four clkbuf outputs swing only from 0.48 to 0.81 V, so no output crosses its 50 % level and the bench gives no figure. clkbuf starts with a self-biased inverter like cml2cmos, and it fails at this crossing in the same way.

div_inbuf and div2_cml now divide by two at ss_cold (3.6, 4.4 and 5.5 GHz in hand runs of the frontend deck), and cml2cmos never switches its output. The loop10 deck had found the started bias by itself at ss_cold, and there too no feedback edge appeared, so loop10 at ss_cold waits for cml2cmos.

## Runs

Every run below is a `signoff sim` of 2026-12-21. CPU time is that of the whole command, except for the quad runs, which give the wall time of four single-thread runs side by side, and every run but the first pump run at ss_cold used one thread.

| Bench | Crossing | Started (UTC) | CPU (min) | Exit |
|---|---|---|---|---|
| qvco | ss_cold | 08:00 | 5.2 | 1, no oscillation |
| qvco | ff_hot_low | 08:06 | 4.1 | 0 |
| qvco | ff_rc_high | 08:12 | 4.5 | 1, band_reach missed |
| qvco | ss_rc_low | 08:17 | 3.8 | 0 |
| frontend | ss_cold | 08:00 | 0.5 | 1, nothing divided at 3.6 GHz |
| frontend | ff_hot_low | 08:01 | 8.8 | 0 |
| frontend | ff_rc_high | 08:11 | 8.3 | 0 |
| frontend | ss_rc_low | 08:22 | 8.4 | 0 |
| pump | ss_cold | 08:22 | 4.5 | 1, mismatch samples failed |
| pump | ff_hot_low | 08:37 | 2.8 | 0 |
| pump | ff_rc_high | 08:28 | 4.2 | 0 |
| pump | ss_rc_low | 08:34 | 2.7 | 0 |
| loop10 | ss_cold | 08:34 | 3.6 | 1, no feedback edge |
| loop10 | ff_hot_low | 08:39 | 12.7 | 0 |
| loop10 | ff_rc_high | 08:50 | 13.3 | 0 |
| loop10 | ss_rc_low | 08:58 | 11.6 | 0 |
| qvco | ss_cold, bias mended | 09:27 | 4.8 | 1, band_reach missed |
| frontend | ss_cold, bias mended | 09:27 | 0.4 | 1, nothing divided at 3.6 GHz |
| pump | ss_cold, bias mended | 09:28 | 3.1 | 0 |
| quad | ss_cold, bias mended | 10:04 | 3.5 wall | 1, no clock edge |
| quad | ff_hot_low | 10:04 | 3.4 wall | 0 |
| quad | ff_rc_high | 10:04 | 3.4 wall | 0 |
| quad | ss_rc_low | 10:04 | 3.5 wall | 0 |

The pump run at ss_cold was made without `--samples 0`, so it also ran the ten mismatch samples in parallel. They failed because their tank did not run.

## Open cases

| Crossing | Block | Effect | Cause | Proposed mend | Note |
|---|---|---|---|---|---|
| ss_cold | cml2cmos | no output, so no feedback edge | the self-biased inverters have about unity gain at 1.8 GHz | a redesigned input stage with more gain at the low supply | "cml2cmos: no output at ss, -40 C and 1.71 V" |
| ff_rc_high, ss_cold | qvco_core | band 7 reaches 67.1 and 63.7 MHz below its frequency at vdd/2 | flat C-V at the bottom of the window at -40 C, with the capacitors high | more varactor against the bank, or a listed case, since moving the lowest varactor tap made it worse | "qvco: band reach at -40 C with the capacitors high" |
| ss_cold | clkbuf | outputs swing 0.48 to 0.81 V, no clock edge | the self-biased input inverter, as in cml2cmos | the same input stage as cml2cmos, sized for the 120 fF drive | this document |

The pump bench also took a frequency from a dead tank at ss_cold before the bias mend. Its band trial now requires 0.2 V of differential tank swing, so such a run fails instead of giving a figure. The crossings are not closed while the cases above stand. The band that the search picks at ff_rc_high and ss_cold reaches 90 MHz or more on both sides, so the band 7 case does not stop the loop. frontend, quad and loop10 are to be run again at ss_cold once cml2cmos and clkbuf are mended, and bench qmon, which is not in sign-off yet, has not run at any crossing.
