# clkbuf: pre-amplifier tail at ss and -40 C

At ss_cold the tank common mode is 0.87 V and the lvt pair needs about 0.72 V of gate-source voltage, so the tail node sits at 0.14 to 0.18 V, close to the saturation voltage of the tail. A pre-amplifier trimmed to twelve 8/1 um tail units with 2.4 kOhm loads, to save 0.13 mA, gave 69 % of vdd at the output at ss_cold against 93 % with sixteen units and 1.8 kOhm loads (development testbench, Norton tank model, 4.0 GHz, 2026-12-22).

The reference and tail units are now 16/1 um, in 8 um fingers. The wider diode drops 40 mV less, so the reference current rises by about 5 %, and the tail runs at half the current density. The pre-amplifier swing at ss_cold rose from 0.78 to 0.85 V peak to peak and the output from 93 to 97 % of vdd in the testbench, and bench quad gives 93.6 % at that crossing. A 16 um input pair raised the tail node by 56 mV instead, but added about 5 fF to each tank node and made the two inputs of one buffer differ by 1.2 fF, so the pair stayed at 8 um.
