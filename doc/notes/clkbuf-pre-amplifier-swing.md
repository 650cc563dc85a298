# clkbuf: pre-amplifier swing over the resistor corner

With the pre-amplifier tail mirrored from vbn, the swing I·R on its res_high_po loads fell from 0.89 V at tt to 0.54 V at ff_rc_high. bias_cgm holds a constant transconductance, so its current falls with both mobility and resistance, and at ff, -40 C and resistors high the product of that current and a resistor of the same kind is lowest. An AC-coupled inverter behind a 0.54 V swing gave only 70 to 80 % of vdd at the output.

The tail now mirrors a local reference, a 0.69 x 80 um res_high_po from vdd into an 8/1 um diode, so the current follows (vdd less Vgs)/R and I·R on loads of the same strip width no longer moves with the resistor corner. The swing at the pre-amplifier output is 0.92 V peak to peak at tt, 0.76 V at ss, 0.85 V at ss_cold and 0.65 V at ff_rc_high, where the transistor side now sets what is left of the spread. vbn stays a port of the cell so that the analog top and the benches keep their connections, and ends on a small gate.

The figures come from the development testbench with a Norton tank model, schematic cells, 2026-12-22.
