# clkbuf: ratioed inverter DC-coupled to the pre-amplifier

The first cut of the rebuilt buffer fed the CML pre-amplifier's output straight into a ratioed inverter, a 0.5 to 1.5 um nfet_01v8 against a 3 to 6 um pfet_01v8_lvt of L = 0.35 um, meant to trip near vdd less half the pre-amplifier swing. The pre-amplifier output only spans vdd less I·R to vdd, so the nfet of that inverter stays on over the whole cycle unless I·R pulls the low level below its threshold. With the tail on vbn (sixteen units of bias_cgm's 20 uA mirror) I·R was 0.89 V at tt, 0.75 V at ss_cold and 0.54 V at ff_rc_high, and the output never switched at any corner. With a larger tail current the levels reached 0.36 to 1.75 V at tt, but the weak nfet left a falling edge of more than 100 ps, and the trip point, set by the ratio of two thresholds, moved with the corner faster than the pre-amplifier's mid level did.

The pre-amplifier now drives an AC-coupled inverter that biases itself at its own trip point through a res_high_po from its output, so neither the tank nor the pre-amplifier common mode enters the duty cycle. The pre-amplifier gives 0.65 to 1.05 V peak to peak over the corners and crossings, which drives that inverter well past its trip point in both directions. The runs were made with a Norton tank model (common mode and swing per side taken from bench quad at each corner) in a development testbench on 2026-12-22, with the schematic cells.
