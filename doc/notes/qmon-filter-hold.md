# qmon_rc: two-section filter with a hold

The detector filter was a single pole of about 20 kΩ into 1.9 pF (45 ns). It left 0.061 steps of 8 GHz ripple and took 253 ns to settle a 35-step reversal to a tenth of a step, so the monitor bench spent most of each conversion waiting with the 4 GHz clocks running.

The filter is now two equal sections, a res_high_po of L = 6 µm (about 2.3 kΩ) into a 9 × 9 µm cap_mim_m3_1 (about 0.17 pF), each. For a given settling time two equal poles remove the most ripple. Candidates were run in a copy of the filter testbench at tt, with the detector replaced by its Thevenin source, without the start-up file of sign-off (see the note on block testbenches outside sign-off), so the figures compare candidates rather than give the final filter:

| first section | second section | ripple (steps pp) | 35-step reversal to 0.1 step (ns) |
|---|---|---|---|
| L = 1, 3 × 3 µm | L = 10, 10 × 10 µm | 0.45 | 16.1 |
| L = 5, 5 × 5 µm | L = 10, 10 × 10 µm | 0.15 | 18.5 |
| L = 6, 9 × 9 µm | L = 6, 9 × 9 µm | 0.070 | 17.6 |
| L = 8, 10 × 10 µm | L = 8, 10 × 10 µm | 0.038 | 23.6 |
| L = 6, 10 × 10 µm | L = 6, 10 × 10 µm | 0.046 | 21.5 |
| L = 3, 14 × 14 µm | L = 6, 14 × 14 µm | 0.015 | 36.6 |

The second capacitor is also the hold capacitor. A pfet of 1 µm between the second resistor and that capacitor opens while any bit of qmon_code is high, so the successive approximation runs on a held level and the comparator's kickback lands on a node that no longer tracks the detector. Both switches open together and carry the same channel charge, so their injection is common mode, and its differential part depends only on the switch mismatch, which is the same in all four conversions and cancels with the chop. The hold is decoded from the code lines inside qmon_rc (a five-input nor and an inverter), so the logic needs no new port. The monitor sequencer presents code 0 while the filter settles and changes one code bit at an edge during a conversion, so the decoded hold never opens between strobes.

The held level moved by at most 0.06 codes over the five strobes of a conversion in the monitor bench at tt, ss and ff (five skews each). Because the sampled ripple is what the comparator sees, a conversion can carry up to half the peak-to-peak ripple, 0.035 steps, and the reading a little less.
