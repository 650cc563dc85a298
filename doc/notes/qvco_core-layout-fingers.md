# qvco_core layout fingers

Magic extracts one transistor per finger, and every bench that holds a drawn core simulates that netlist. With 2 um varactor fingers and 4 um tail fingers the extraction of qvco_core held 352 devices against 70 in the schematic, and the core bench took about four times the CPU time of the schematic. The tails and the varactors now have fewer, wider fingers, with every total width and length unchanged. The nf of each changed device in xschem/qvco_core.sch follows the drawing, so the schematic's junction areas match the layout.

| Device | W (um) | L (um) | Fingers before | Fingers now |
|---|---|---|---|---|
| MT (mta, mtb) | 240 | 1 | 60 of 4 um | 20 of 12 um |
| MTC (mtc) | 120 | 1 | 30 of 4 um | 10 of 12 um |
| MV1P, MV1N | 40 | 0.5 | 20 of 2 um | 8 of 5 um |
| MV2P to MV4N | 26 | 0.5 | 13 of 2 um | 4 of 6.5 um |

The three tail halves are placed side by side in one row over a single vss bar, with mtc in the middle, so the row stays symmetric about the vertical axis. The tail and tailc drain tracks run across the whole row at different heights and keep their risers at x = ±23.8 um and ±24.6 um. The 12 um finger was chosen so that no point of the tail diffusion is more than about 13 um from the substrate tap bar below the row. The varactor wells are drawn wider than their fingers need, because they must still reach the well taps at the ends of each bank.

The kit's multi-finger models pick their bin from the total width, so the change of nf keeps every device in its bin. At tt in a single-device check (vgs 0.7 V, vds 0.6 V) the tail with 20 fingers carries 2.3 % more current than with 60, and the varactors with the new fingers have about 1 % less gate capacitance at a gate voltage of -1.2 V.

The extracted core now has 214 devices. DRC, LVS, extraction and the planted fault on the outp drain via were checked with `signoff run signoff/cadquadclock_qvco.toml --only drc,lvs,pex` and `--only faults`. The tank nodes are unchanged in wiring capacitance (outp 225.1 fF and outn 228.6 fF in all, 25.3 fF between them), and their capacitance to vss fell by 0.3 to 0.4 fF.

The core bench on the extracted cells gives these figures with the new fingers, against 135.9 MHz at ss and 111.1 MHz at ff before. The CPU time of one corner fell from 93 s to 59 s at ss and from 113 s to 70 s at ff.

| Corner | coverage_margin_mhz | f_low_ghz | f_high_ghz |
|---|---|---|---|
| ss | 135.8 | 3.517 | 4.236 |
| ff | 105.5 | 3.794 | 4.486 |

At ff the range is 9 MHz narrower (f_low 5 MHz higher, f_high 4 MHz lower), so the margin is 5.6 MHz smaller. The cause of this shift has not been looked into. The fixed capacitor was then grown to balance the two ends (note "qvco_core: tuning of the extracted core").
