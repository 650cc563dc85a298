# qmon_gilbert: charge drawn at the lower-port edges

The first exchange used two Gilbert cores, with I below and Q above in one and the other way round in the other, and gave the tail current to one core at a time. Each reading then carried an offset of −103 mV at tt, about 34 steps, far outside the 32 codes of the ladder.

When a lower device turns off, the common source of the quad above it floats up from about 0.3 V to 0.8 V. It is charged through whichever quad device is on at that moment, and at quadrature both edges of the lower port find the quad steering that charge from the same output. The term reverses with the chop like the skew does, and it only cancels between the two exchange states.

Both cores now run at all times, 40 µA each into the shared loads, so the charge drawn in one core is matched by the other within every reading. The output at zero skew fell to 0.04 mV at tt and the slope stayed linear. The exchange is done in front of the cores instead (see the notes on the exchange mux and the swap cell edge rate).
