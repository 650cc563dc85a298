# clkbuf: delay above the 60 ps target

The delay from the input differential zero crossing to the output 50 % crossing is 97 ps at tt, 109 ps at ss and 77 ps at ff (0.45 V per side), against a target of 60 ps. The target is not met.

About half the delay is in the input inverter. Its input is a sine of 11 V/ns, so the inverter conducts little current near its trip point, and its delay depends on the ratio of its own drain capacitance to its transconductance. Scaling it up barely helps: doubling the first stage and the driver it feeds saved about 10 ps and doubled the input capacitance. The driver takes the other half, because its 120 fF load plus its own drains need about 40 ps edges. A three-stage chain with a smaller input stage was slower (122 to 143 ps).

The delay itself does not enter the quadrature error, since the four copies are identical, but its spread does. The tank load and the delay trade against each other through the size of the input inverter.

The rebuilt buffer is slower still. Bench quad gives 151.9 ps at tt, 181.9 ps at ss and 124.9 ps at ff from the tank crossing to the output's 50 % crossing (signoff sim, 2026-12-22). In the development testbench at tt the pre-amplifier takes 33 ps, the self-biased inverter 38 ps, the second inverter 36 ps and the driver 46 ps. The pre-amplifier is the stage that the former cell did not have, and it is what lets the buffer work at ss, -40 C and 1.71 V. What the delay costs elsewhere is read directly: the quadrature rows over the mismatch samples, and the supply sensitivity that bench quad prints.
