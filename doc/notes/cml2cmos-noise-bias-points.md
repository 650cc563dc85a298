# cml2cmos noise at frozen bias points

The first edge noise run at ss, with only the ports of cml2cmos held, gave 1976 fs rms on fb from the noise current at half alone, against about 100 fs for each other node. The inputs of cml2cmos are AC-coupled and self-biased through 93 kohm, so at a frozen bias point the gates ga and gb settle at the inverters' trip point whatever half_p and half_n are held at. The three inverters then sat at their highest gain, and the noise of the first one reached half amplified.

The noise deck now holds ga and gb at their transient voltages as well, and xa, xb, yb and ya are kicked and held as links of their own. With that the cml2cmos cell gives 375 fs at ss, shared between xa (291 fs), ya, xb and half.
