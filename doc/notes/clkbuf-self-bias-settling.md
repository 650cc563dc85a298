# clkbuf: self-bias time constant

With a 0.35 x 100 um res_high_po (about 93 kOhm) from the first inverter's output to its gate and a 128 fF coupling capacitor, the bias of the first inverter settled with a time constant of about 12 ns. At ss_cold the tank's start-up moved the gate away from the trip point, and in the development testbench the output missed edges for the first 3 ns and had not settled in a 6 ns run. Bench quad reads its phases from the last 6 ns of a 14 ns run, and with the same time constant its settling check failed at ss_cold (phases moved by 0.116 deg between its last two windows, signoff sim on the crossings configuration, 2026-12-22).

The resistor is now 0.35 x 15 um (about 14 kOhm), a time constant of about 1.8 ns. Its high-pass corner of about 90 MHz is far below the clock, and the current that it feeds back from the output is about 2 % of the current through the coupling capacitor at 4 GHz. Bench quad then settles at every corner and crossing.
