# cml2cmos: no output at ss, -40 C and 1.71 V

Bench `frontend` at crossing ss_cold first stopped at the bias, which stays in its start-up state there (note "bias_cgm: no start at ss, -40 C and 1.71 V"). With the start-up device fed from vdd it still gave max_input_ghz = 0, first in a hand run of frontend_range.py with a copy of the mended bias netlist (2026-12-21 08:34 UTC) and then with the mended schematic (signoff sim, 2026-12-21 09:27 UTC), both with div_inbuf and div2_cml extracted.

In the hand run the bias is correct (vbn 0.789 V) and div_inbuf and div2_cml work. The halver's outputs swing ±0.37 V and toggle once every two input cycles at 3.6, 4.4 and 5.5 GHz. cml2cmos never switches its output, which stays at 1.71 V.

| Node at 3.6 GHz | ss_cold (1.71 V) | ss_cold corner at 1.89 V |
|---|---|---|
| ga, input of the first inverter | 0.617 to 0.916 V | 0.685 to 1.001 V |
| xa, output of the first inverter | 0.619 to 0.929 V | 0.452 to 1.240 V |
| ya, output of the second inverter | 0.000 to 0.097 V | 0.013 to 1.839 V |
| out | 1.708 to 1.712 V | -0.021 to 1.922 V |

The first self-biased inverter has about unity gain at 1.8 GHz at this crossing, so the second inverter and its cross-coupled pair hold ya low. Each inverter biases itself at its trip point, 0.787 V here, which leaves 0.92 V of gate drive on the pfet. pfet_01v8 thresholds are highest at ss and -40 C, so both devices sit close to threshold and the stage has little transconductance for its load. At 1.89 V on the same corner the first inverter has a gain of about 2.5 and the output switches rail to rail.

Diagnostic copies of the netlist were run at 4.4 GHz at this crossing, with the mended bias, and none gave an output edge.

| Change | xa swing | ya swing | out |
|---|---|---|---|
| nfet_01v8_lvt in the four inverters | 0.536 to 0.913 V | 0.001 to 0.181 V | stays high |
| pfets of the four inverters widened to W=4 | 0.693 to 0.897 V | 0.003 to 0.087 V | stays high |
| pfet_01v8_lvt at L=0.35 and W=4 in the four inverters | 0.694 to 1.189 V | 0.073 to 1.589 V | -0.02 to 1.48 V, short of the 90 % threshold |

A fourth copy put lvt pfets in the output inverters as well. It lowered the swing at ya at ss_cold and gave a duty of 57 % at tt, outside the 45 to 55 % target.

The proposed mend is a redesign of the input of cml2cmos for the low end of the supply, for example a resistively loaded CML gain stage ahead of the inverters or an inverter chain of pfet_01v8_lvt sized at ss_cold. It costs a new stage in the schematic and some of its 0.15 mA budget, a check of the duty and the tspc_div16 load at every corner and crossing, and reruns of benches `frontend`, `qvco` (as a load) and `loop10`. The cell is not drawn, so no layout changes.

The cell now has the resistively loaded CML stage ahead of its coupling capacitors, with pfet_01v8_lvt in the first two inverter pairs (note "cml2cmos: gain stage for ss, -40 C and 1.71 V"). Bench frontend divides up to 5.0 GHz at ss_cold, and bench loop10 counts 32 there.
