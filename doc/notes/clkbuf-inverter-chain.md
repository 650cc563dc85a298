# clkbuf: inverter chain after the coupling capacitor

Three chains behind the AC-coupled first inverter did not reach the rails at ss and ss_cold in the development testbench (Norton tank model, 4.0 GHz, schematic cells, 2026-12-22):

| First inverter | Second inverter | Driver | Output swing at tt / ss / ss_cold (% of vdd) | Cause |
|---|---|---|---|---|
| lvt nfet 1 um, lvt pfet 2/0.35 um | nfet_01v8 2 um, pfet_01v8 5 um | 8 / 20 um | 43 / 4 / 8 | the second inverter trips about 0.3 V above the first, which biases itself at the lvt trip point |
| as above | lvt nfet 2 um, lvt pfet 4/0.35 um | 8 / 20 um | 51 / 28 / 4 | the 0.35 um lvt pfets leave too little gain at 4 GHz |
| lvt nfet 1 um, pfet_01v8 3 um, then a fourth stage | 2.5 / 7 um | 12 / 30 um | 99 / 68 / 8 | the small first inverter has too little gain for its load at 125 C |

Every stage of the adopted chain uses an nfet_01v8_lvt against a pfet_01v8 of L = 0.15 um. The lvt nfet keeps the first inverter's trip point away from the pfet threshold, which is highest at ss and -40 C, and the second inverter then trips close to the first.

A chain of 3 / 9, 5 / 14 and 12 / 30 um gave 91.1 % of vdd at ss in bench quad (signoff sim, 2026-12-22) and 84 % in the testbench at ss and 4.35 GHz, the highest tank frequency that bench quad reaches at the crossings. The adopted chain of 3.5 / 10.5, 6 / 18 and 14 / 36 um gives 95.5 % at ss and 92.5 % at ss_rc_low (4.35 GHz) in bench quad.
