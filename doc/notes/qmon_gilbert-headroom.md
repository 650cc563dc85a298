# qmon_gilbert: headroom with rail-to-rail gates

The stacked Gilbert cell was first driven from balanced CMOS buffers. Complementary gate signals then cross near 0.66 V, and at that point neither device of a pair can carry the tail current, because its source would have to sit below ground. The tail node fell to 0.06 V, the 100 µA mirror ran in triode at about 55 µA, and the averaged output at zero skew read −108 mV at tt instead of zero.

The port buffers now have a pull-up well above the pull-down (a 4.5 µm pfet over a 1 µm nfet in the final inverters), so each pair crosses between 1.2 and 1.3 V and one of its gates is always high enough to carry the tail. The mirror drain stays above 0.2 V and the full tail current reaches the loads, seen in the detector testbench at tt.
