# qmon bench: clock phase lost in the source times

The bench writes its gated clock sources as piecewise-linear corners. The first version printed their times with six significant digits, which above 100 ns is a resolution of 1 ps. Every corner of a source sits at the same fraction of a ps, so the rounding moved each source by the same amount for the rest of the run: at +10° the Q edges (69.44 ps after I) came 0.44 ps early, 0.64° less skew, from the second conversion on, and at -10° as much late. At skew 0 the Q edges fall on half a ps, and the rounding went one way or the other from one part of the run to the next, which showed as a detector output stepping between +2.2 and -2.2 mV during a conversion.

The times are now printed with twelve significant digits. The readings of the earlier runs at ±10° held this error, and the step of the detector output at skew 0 came from it.
