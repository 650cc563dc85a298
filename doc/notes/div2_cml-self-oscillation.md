# div2_cml self-oscillation

In the transistor loop at ss the tank swung about 0.23 V a side and div_inbuf passed about 0.17 V a side to div2_cml. The halver fell back to its symmetric state (both outputs near 1.42 V) within about 10 ns of the preset on mp and mn, and fb never toggled. At tt and ff the loop started.

With its clock pairs half steered, the halver is a two-stage ring. The first version (0.5 mA tails, 1.1 kΩ loads at tt) self-oscillated at 5.9 GHz at ss, 7.2 GHz at tt and 9.0 GHz at ff. A 4 GHz clock lies far below twice that frequency, where the clock must steer the tails almost completely to hold the latches, and the hold pair's gm times load was only about 1.25 at ss. Driven from an ideal clock at ss and 4 GHz, the first halver needed between 0.15 and 0.2 V a side.

Each latch now runs 12 units (240 µA) into 2.2 kΩ loads (res_high_po, 0.69 by 3.7 µm), which keeps the swing near 0.5 V. The hold pair's gm times load rises to about 1.7 at ss, and the self-oscillation falls to 3.1 GHz at ss, 3.8 GHz at tt and 4.7 GHz at ff. With an ideal clock the halver then divides from about 0.07 V a side at ss. The clock pairs are single 4 µm devices, which halves the load on div_inbuf and raises its output swing by about 20 %. The divider draws 1.66 mA at tt instead of 2.19 mA.

The smallest tank swing at which the complete divider still divides by 32 is given below. It was found with the divider testbench, with the tank driven at the listed frequency, the halver preset as in the loop benches, and swings stepped by 5 mV.

| corner | 3.6 GHz | 4.0 GHz | 4.4 GHz |
|---|---|---|---|
| ss | 60 mV | 55 mV | 50 mV |
| tt | 55 mV | 55 mV | 50 mV |
| ff | 50 mV | 50 mV | 50 mV |

In the 40 ns loop start check, fb now toggles at ss, tt and ff. At ss it keeps dividing while the tank swing falls to 0.09 V a side, because that check holds the reference off and the pump drives vctrl to its lower limit.
