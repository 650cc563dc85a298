# Park settling at ss

With 2 kohm divider halves, vc1 took 0.91 us at ss (1.71 V, 125 C, res and cap high) to settle from 0 V to within 1 % of its final value. That leaves almost no margin against the 1 us park wait. The node carries all of C1, and at this corner both the resistors and C1 are at their high ends.

The halves were reduced to 1.73 kohm, so the Thevenin resistance is about 0.87 kohm plus the transmission gate. vc1 now settles in 0.85 us at ss and 0.60 us at tt. The parked current rises to 0.51 mA at tt.
