# qmon: offsets against the code range

The four conversions cancel the detector's and the comparator's offsets only while no conversion leaves the 32 codes. A conversion reads 16 + s + o with the chop low and 16 - s + o with it high, where s is the skew in steps (about 11 at ±10°) and o the common offset, so o must stay within about ±5 steps (±15 mV at tt).

The first two mismatch samples at tt (bench qmon, skew +10°, before the clock times were mended, which moves a reading by about 0.6° but no offset) held common offsets far beyond that. Sample 1 held the four filter levels at -2.2, +9.8, -46.2 and -50.7 mV, a detector offset of -22.9 mV, and its codes put the comparator's own offset at about -29 mV, so both chop-high conversions read 0 and skews of +10, -10, +5 and -5° read +3.50, -3.75, +1.00 and -1.25° (the run was stopped before skew 0). Sample 2 held a detector offset of +9.8 mV. The detector part most likely comes from the Gilbert cell's upper quad (0.75 µm by 0.15 µm), whose pairs spend a large part of each 125 ps half cycle in transition at 4 GHz, so their threshold mismatch reaches the output without being multiplied by the chopped port.

Input devices of 4 µm by 1 µm in the comparator (against 2 µm by 0.3 µm) were tried at tt and on samples 1 to 3: the held level then drifted by 0.27 to 0.69 codes over the five strobes of a conversion, because the larger gates draw more channel charge from the hold capacitor at each strobe, and the comparator was put back. The detector offset needs larger or slower-switching devices in the Gilbert cell, or a reading scheme whose range does not carry the offset, for example holding the chop-low and chop-high levels on two capacitors and converting their difference.

The 10 mismatch samples at tt on the final cells (`signoff sim signoff/cadquadclock.toml qmon --corner tt`) read errors of 6.25, 1.25, 1.25, 1.75, 7.50, 2.50, 2.75, 1.00, 1.50 and 3.25°, so row qmon_read_mismatch misses in four of them. Samples 1 and 5 ran off the codes at both ends (sample 1 read codes 0 in every conversion at skew 0, sample 5 read 31), and sample 10 ran off at the top at ±5 and ±10°. Sample 7 stayed within the codes and still read -2.0° at skew 0 (codes 9, 13, 17 and 13), a term that reverses with the chop and so is not an offset; it is most likely the mismatch of the switch delays in the swap cells, which the identical cell on Q cancels only on average.

## Second attempt

A second attempt enlarged the Gilbert cell's upper quads and rebuilt the comparator's input stage. It was not adopted, because row qmon_read then failed at ff and a bench run cost more than 600 s of CPU, so the cells stay as in the first attempt. The changed cells were run in a separate work tree.

The offsets were traced at tt before the cells were changed, in scratch copies of the detector testbench and in a comparator testbench of the same kind, run outside sign-off with the kit's mismatch models (tt_mm), so these figures compare candidates. In the detector testbench, a 20 mV gate shift on one upper-quad device moved the common offset of the four states by 2.8 mV, a 2 % longer load resistor by 1.2 mV, and the same shift on a lower-pair device or a port buffer gave terms that reverse with the chop and the exchange. Over 12 draws of the kit's mismatch models the common offset had a standard deviation of 6.6 mV (largest 13.2 mV). In a comparator testbench that ramps the input by ±50 mV over 200 strobes, 20 draws gave a standard deviation of about 36 mV. A 10 mV shift on a cross-coupled nfet moved the comparator's offset by 17 mV against 10 mV for an input device, most likely because the input pairs ran at a high overdrive from the 4 µm tail and had little gain before the latch fired.

The upper quads of qmon_gilbert were made 1.5 µm by 0.3 µm, four times the area, which brought the detector's common offset to 3.0 mV (standard deviation, same 12 draws) and lowered its slope at tt by 8 %. In qmon_cmp the tail became 1 µm by 0.15 µm, the four input devices 4 µm by 0.3 µm and the cross-coupled nfets 2 µm by 0.3 µm, which gave 10.5 mV in the ramp testbench (one of 20 draws beyond the ramp) and decisions of up to 1.06 ns near the threshold. The monitor bench therefore forces its 10 ps steps for 1 ns after each strobe edge instead of 0.5 ns.

Bench qmon (`signoff sim signoff/cadquadclock.toml qmon --corner tt --samples 10 -j 4` and `--corner tt,ss,ff --samples 0 -j 2`, both at once) read the ten samples with errors of 1.00, 0.75, 0.75, 2.00, 2.00, 1.75, 2.75, 1.25, 1.50 and 2.50°, so row qmon_read_mismatch misses in sample 7 alone. Every sample now reads codes between 5 and 22 at skew 0, and samples 1 and 5 no longer run off the codes there, but sample 7 still reads -2.0° at skew 0 from the term that reverses with the chop. The corners read 1.50, 1.50 and 3.25° at tt, ss and ff, so row qmon_read fails at ff. The scale grew to 1.15 at tt, 0.85 at ss and 1.325 at ff. The likely cause is that the input pairs at low overdrive make the comparator's gain depend more on the common level of the ladder, which follows the code. The held level moved by up to 0.14 codes over a conversion (0.06 before). A run cost 601 to 686 s of CPU with three to six runs sharing the machine, above the 600 s allowed, and was not timed alone. The detector change is worth keeping. The comparator needs its offset lowered without the low overdrive, for example a preamplifier ahead of the StrongARM or a larger cross-coupled pair alone.

## Third attempt

The third attempt kept the second attempt's upper quads in qmon_gilbert and left the StrongARM's input stage alone. The comparator got a continuous two-stage preamplifier, whose detector and ladder pairs each run on a tail of their own, so the StrongARM's offset is divided by a gain of about 15 and the hold capacitors no longer see its kickback (note "qmon_cmp: preamplifier ahead of the StrongARM"). Over 20 draws of the kit's mismatch models in the comparator testbench its offset has a standard deviation of 3.6 mV, against about 36 mV before. The larger upper quads lowered the detector slope at ss more than elsewhere, so the ladder's string current now comes from a resistor reference of its own instead of vbn, which centres the scale at the three corners (note "qmon_ladder: step over the corners").

In the `.ci/run` of commit 7ccf3de bench qmon read 0.50° at tt, ss and ff, and the ten mismatch samples at tt read 2.00, 1.25, 0.75, 2.25, 1.25, 1.25, 2.25, 1.50, 1.00 and 2.25°, so both rows are met. No conversion left the codes. Two terms remain. Sample 7 still reads -2.25° at skew 0, which is the delay mismatch of the swap cells (note "qmon: clock path mismatch through the swap cells"). The scale moves from 0.83 to 1.16 over the samples, because the detector slope follows the bias cell's current and the ladder no longer does. Over the ten samples of the closing sign-off run, with the vbn ladder, the slope and the step moved together and the scale stayed between 1.00 and 1.06. The ladder's own reference was kept, since the vbn ladder cannot centre the scale over the corners with the new detector, and the trade leaves about 0.25° of margin in three samples.
