# qmon: offsets against the code range

The four conversions cancel the detector's and the comparator's offsets only while no conversion leaves the 32 codes. A conversion reads 16 + s + o with the chop low and 16 - s + o with it high, where s is the skew in steps (about 11 at ±10°) and o the common offset, so o must stay within about ±5 steps (±15 mV at tt).

The first two mismatch samples at tt (bench qmon, skew +10°, before the clock times were mended, which moves a reading by about 0.6° but no offset) held common offsets far beyond that. Sample 1 held the four filter levels at -2.2, +9.8, -46.2 and -50.7 mV, a detector offset of -22.9 mV, and its codes put the comparator's own offset at about -29 mV, so both chop-high conversions read 0 and skews of +10, -10, +5 and -5° read +3.50, -3.75, +1.00 and -1.25° (the run was stopped before skew 0). Sample 2 held a detector offset of +9.8 mV. The detector part most likely comes from the Gilbert cell's upper quad (0.75 µm by 0.15 µm), whose pairs spend a large part of each 125 ps half cycle in transition at 4 GHz, so their threshold mismatch reaches the output without being multiplied by the chopped port.

Input devices of 4 µm by 1 µm in the comparator (against 2 µm by 0.3 µm) were tried at tt and on samples 1 to 3: the held level then drifted by 0.27 to 0.69 codes over the five strobes of a conversion, because the larger gates draw more channel charge from the hold capacitor at each strobe, and the comparator was put back. The detector offset needs larger or slower-switching devices in the Gilbert cell, or a reading scheme whose range does not carry the offset, for example holding the chop-low and chop-high levels on two capacitors and converting their difference.

The 10 mismatch samples at tt on the final cells (`signoff sim signoff/cadquadclock.toml qmon --corner tt`) read errors of 6.25, 1.25, 1.25, 1.75, 7.50, 2.50, 2.75, 1.00, 1.50 and 3.25°, so row qmon_read_mismatch misses in four of them. Samples 1 and 5 ran off the codes at both ends (sample 1 read codes 0 in every conversion at skew 0, sample 5 read 31), and sample 10 ran off at the top at ±5 and ±10°. Sample 7 stayed within the codes and still read -2.0° at skew 0 (codes 9, 13, 17 and 13), a term that reverses with the chop and so is not an offset; it is most likely the mismatch of the switch delays in the swap cells, which the identical cell on Q cancels only on average.
