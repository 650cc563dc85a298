# clkbuf: power against full swing at ss

The rebuilt buffer draws about 2.46 mA at tt, so the four draw about 17.7 mW, against 15.8 mW for the former cell and an aim of 12 mW. The aim is not met.

| Stage at tt | Current (mA) |
|---|---|
| pre-amplifier and its reference | 0.49 |
| self-biased inverter | 0.25 |
| second inverter | 0.51 |
| driver | 1.15 |

The driver's share is set by the load. Charging 120 fF and the 10 fF wire estimate at 4 GHz from 1.8 V takes 0.94 mA, and the driver's own drains add about 0.15 mA. The rest follows from the driver's size, which is set at ss (1.71 V, 125 C), where the output must still swing 90 % of vdd within half a cycle. A chain of 3 / 9, 5 / 14 and 12 / 30 um drew 2.19 mA at tt and gave 91.1 % at ss in bench quad, too close to the limit. Shrinking it to 2.5 / 7.5, 4 / 11 and 10 / 24 um saved another 0.20 mA at tt but gave 86.8 % at ss in the testbench. The pre-amplifier current cannot drop either, because twelve tail units instead of sixteen gave 69 % of vdd at ss_cold (note "clkbuf: pre-amplifier tail at ss and -40 C").

The stage currents come from the development testbench (Norton tank model, schematic cells, separate supplies for each stage, 2026-12-22). The block power of the IP is in the datasheet.
