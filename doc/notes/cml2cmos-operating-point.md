# cml2cmos: operating point at ff and -40 C

With the gain stage in cml2cmos, bench qvco at crossing ff_rc_high (ff, 1.89 V, -40 C, resistors and capacitors high) stopped in the operating point of its band 2 ramp: dynamic and true gmin stepping and source stepping all failed, and ngspice's transient operating point had not finished after 17 minutes of CPU (make crossings, 2026-12-22 03:01 UTC). `benches/dev/power_blocks.sp` at ff stalled the same way. An operating point of the same deck with the former cml2cmos converged by source stepping in 10 s.

With the inputs balanced, each first inverter biases itself at its trip point, and the second inverters, now of pfet_01v8_lvt like the first, trip at nearly the same level. Both of their outputs then sit near the middle, where the weak latch between ya and yb has its unstable balance point and the highest loop gain, so the Jacobian is close to singular. The former cell's second inverters used pfet_01v8, whose trip point lies away from the first inverters' bias, and that held ya and yb apart from the latch's balance point.

The decks that start the QVCO and the divider from an operating point (benches qvco and quad and the power testbench) now set ya low and yb high with an .ic, as the loop decks set the halver's latch and the flip-flops. The operating point of the ff_rc_high band 2 deck then converged by source stepping. A second inverter with a wider nfet also converged in a test of the operating point alone, by source stepping at 1.1 um and by the transient operating point at 0.9 um against 0.75 um, but would have moved the converter's duty cycle at every corner, so the cell was left as designed.
