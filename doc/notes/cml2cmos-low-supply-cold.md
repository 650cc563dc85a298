# cml2cmos: gain stage for ss, -40 C and 1.71 V

At crossing ss_cold the former cml2cmos gave no output edge, so the feedback chain stopped (note "cml2cmos: no output at ss, -40 C and 1.71 V"). Its inputs were AC-coupled straight into self-biased inverters. The coupling passed 0.30 V peak to peak to ga, and the first inverter had about unity gain at 1.8 GHz because pfet_01v8 sits near threshold at the 0.78 V trip point at that corner.

The schematic now places a resistively loaded CML stage ahead of the coupling capacitors and has pfet_01v8_lvt in the first two inverter pairs. The stage's pair is DC-coupled to the outputs of div2_cml, and its tail of four 20 uA units of vbn swings each load by about 0.8 V. This gives ga 0.43 V peak to peak at ss_cold. The weak latch and the output inverter are unchanged. The dummy output inverter on yb was removed. In the runs of the copy in which the cell was first designed (2026-12-21) it cost 23 uA at tt, and removing it moved the duty by at most 2 points.

## Devices

| Device | Type | W/L (um) | Role |
|---|---|---|---|
| MA1, MA2 | nfet_01v8 | 2 / 0.15 | input pair, DC-coupled to div2_cml |
| MA3 | nfet_01v8 | 16 / 1, nf=4 | tail, four 20 uA units of vbn |
| RA1, RA2 | res_high_po | 0.35 / 10.8 | loads, about 10 kohm, to pre_n and pre_p |
| C1, C2 | cap_mim_m3_1 | 3 / 3 | coupling from pre_p and pre_n to ga and gb |
| R1, R2 | res_high_po | 0.35 / 100 | self-bias of the first inverters |
| MP1, MP2 and MN1, MN2 | pfet_01v8_lvt and nfet_01v8 | 2 / 0.35 and 1 / 0.15 | first inverters |
| MP3, MP4 and MN3, MN4 | pfet_01v8_lvt and nfet_01v8 | 1.5 / 0.35 and 0.75 / 0.15 | second inverters |
| MP5, MP6 and MN5, MN6 | pfet_01v8 and nfet_01v8 | 0.84 / 0.15 and 0.42 / 0.15 | weak latch |
| MP7 and MN7 | pfet_01v8 and nfet_01v8 | 2 / 0.15 and 1 / 0.15 | output inverter into tspc_div16 |

In the copy, two smaller versions gave no output at ss_cold and 4.4 GHz: both lvt inverter pairs at 1.5 and 0.75 um, and the former pfet_01v8 inverters behind a CML stage of 100 uA.

## Results

The testbench `benches/dev/cml2cmos_corners.sp` drives the frontend tank (0.2 V a side) into the extracted div_inbuf and div2_cml, with bias_cgm and tspc_div16 on their schematics and tspc_div16 as the load of out. Its corner header and cells are copied from a signoff run folder of the same corner. The window is 32 tank cycles after 4 ns, with 1 ps steps. Duty is taken at vdd/2, and the current is the mean supply current of cml2cmos alone over 16 output periods. Every run below divided by exactly two, swung out from ground to vdd and clocked the first stage of tspc_div16, which divided by two again.

| Corner | Duty at 3.6 / 4.0 / 4.4 GHz (%) | Current at 3.6 / 4.0 / 4.4 GHz (uA) | half_p at 4.0 GHz (V peak to peak) | ga at 4.0 GHz (V peak to peak) |
|---|---|---|---|---|
| tt | 50.0 / 50.0 / 50.0 | 274 / 291 / 307 | 0.50 | 0.50 |
| ss | 51.7 / 51.8 / 51.8 | 257 / 271 / 284 | 0.52 | 0.59 |
| ff | 49.0 / 48.9 / 48.7 | 309 / 327 / 345 | 0.48 | 0.44 |
| ss_cold | 48.2 / 48.0 / 47.9 | 198 / 208 / 217 | 0.39 | 0.43 |
| ff_hot_low | 50.8 / 50.8 / 50.9 | 324 / 342 / 359 | 0.58 | 0.61 |
| ff_rc_high | 49.1 / 48.9 / 48.8 | 297 / 316 / 334 | 0.43 | 0.36 |
| ss_rc_low | 51.3 / 51.4 / 51.5 | 296 / 311 / 324 | 0.55 | 0.68 |

These runs were made on 2026-12-22 between 02:23 and 02:30 UTC with the schematic as it stands in commit 5691b77, each on one thread in 14 to 20 CPU-seconds. The former cell in the same testbench (02:29 to 02:32 UTC) drew 211 uA at tt and 4.0 GHz, and at ss_cold its out stayed between 1.706 and 1.714 V at 3.6 and 4.0 GHz. The added current is the 80 uA tail and the larger crowbar current of the lvt inverters. With div_inbuf and div2_cml on their schematics instead (02:41 UTC), the testbench gave 49.9 % and 307 uA at tt and 4.4 GHz and 47.8 % and 217 uA at ss_cold, within 0.1 point of the extracted divider.

The slope of ga where it crosses its mean, which sets the edge noise of the first inverter, is given below for 4.0 GHz from the same runs. ga falls faster than it rises because the CML stage pulls pre_p and pre_n down with the pair and lets them up through the loads.

| Corner | Former cell, rising / falling (V/ps) | Present cell, rising / falling (V/ps) |
|---|---|---|
| tt | 0.0034 / 0.0047 | 0.0036 / 0.0060 |
| ss | 0.0033 / 0.0041 | 0.0037 / 0.0054 |
| ff | 0.0037 / 0.0053 | 0.0038 / 0.0063 |
| ss_cold | no output | 0.0031 / 0.0041 |
| ff_hot_low | 0.0041 / 0.0047 | 0.0050 / 0.0078 |
| ff_rc_high | 0.0024 / 0.0039 | 0.0025 / 0.0042 |
| ss_rc_low | 0.0041 / 0.0036 | 0.0055 / 0.0075 |

The input capacitance of one side, driven differentially at 2 GHz around vdd less 0.26 V (`benches/dev/cml2cmos_cin.sp`, schematic, tt, 2026-12-22 02:16 UTC), is 3.52 fF against 2.90 fF for the former cell (02:33 UTC). The copy had given 3.40 and 4.08 fF and about 5 % more supply current, in a testbench that was not kept, so the figures here replace those.

Sign-off benches with the present cell, each a `signoff sim` with `--samples 0` on one thread, div_inbuf and div2_cml extracted and the other cells on their schematics:

| Bench | Corner | Result | Started (UTC) | CPU (s) |
|---|---|---|---|---|
| frontend | tt | divider_range 6.0 GHz, the top of the sweep | 02:02 | 226 |
| frontend | ss | divider_range 5.7 GHz | 02:06 | 230 |
| frontend | ff | divider_range 6.0 GHz | 02:11 | 231 |
| frontend | ss_cold | divider_range 5.0 GHz | 01:59 | 143 |
| frontend | ff_hot_low | divider_range 6.0 GHz | 02:07 | 237 |
| frontend | ff_rc_high | divider_range 6.0 GHz | 02:12 | 227 |
| frontend | ss_rc_low | divider_range 6.0 GHz | 02:16 | 221 |
| loop10 | tt | power 25.418 mW, loop10_count 32, loop10_correction 1 | 01:59 | 443 |
| loop10 | ss | power 20.184 mW, loop10_count 32, loop10_correction 1 | 02:16 | 409 |
| loop10 | ff | power 30.229 mW, loop10_count 32, loop10_correction 1 | 02:16 | 579 |
| loop10 | ss_cold | power 10.281 mW, loop10_count 32, loop10_correction 1 | 02:04 | 581 |
| loop10 | ff_hot_low | power 31.359 mW, loop10_count 32, loop10_correction 1 | 02:23 | 510 |
| loop10 | ff_rc_high | power 24.022 mW, loop10_count 32, loop10_correction 1 | 02:26 | 520 |
| loop10 | ss_rc_low | power 25.692 mW, loop10_count 32, loop10_correction 1 | 02:32 | 458 |
| qvco | tt | tuning_low 3.685 GHz, tuning_high 4.441 GHz, band_overlap 130.7 MHz, band_reach 85.7 MHz, quadrature_sense 0 | 02:40 | 111 |
| qvco | ss_cold | tuning_low 3.525 GHz, tuning_high 4.277 GHz, band_overlap 92.4 MHz, band_reach 63.7 MHz (missed), quadrature_sense 0 | 02:40 | 99 |

All runs are of 2026-12-22. At ss_cold the first feedback edge of the free-running start came at 18.5 ns against 5.1 ns at tt, and the pump then corrected a 50 ps offset of either sign to 11 ps in ten cycles. Bench qvco holds cml2cmos as a load of div2_cml, and its figures are those of the former cell. The band_reach miss at ss_cold is the open case of note "qvco: band reach at -40 C with the capacitors high". The power at ss_cold is about half that at ss. loop10 does not judge the clock buffers, which give no clock edge at ss_cold (document "Corner crossings", section "Open cases").
