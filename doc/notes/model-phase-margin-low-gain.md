# Model: phase margin at the low end of the window

The phase margin misses the specification's 50 degrees at ff (40.9 degrees) and, on the QVCO netlist before its rework, at tt (46.2 degrees). Both worst points lie in band 7 at vctrl 0.4 V, where Kvco falls to 63 MHz/V at ff and 40 MHz/V at tt. The unity-gain frequency there drops to about 0.6 MHz, close to the R1-C1 zero at about 0.45 MHz, so the zero no longer lifts the phase. The same bands keep 55 to 65 degrees wherever Kvco is above about 150 MHz/V, and ss, whose curve is flatter, keeps 57.3 degrees everywhere.

The filter was sized for Kvco of 150 to 300 MHz/V over the whole window, so the fix belongs to the QVCO, whose varactors are being moved to the steep part of their C-V at vdd/2. The model bench fits whatever QVCO netlist is built, so the row will show the new curve without any change here. Widening the filter's range instead would need a lower zero (a larger C1), at the cost of area and settling time.

Outcome: on the reworked QVCO core (varactors coupled through MIM and biased from a vdd ladder), bench `model` gave 56.9 degrees at tt and 56.5 at ss, but still 42.5 at ff, where Kvco in band 7 falls to 71 MHz/V at 0.4 V. The filter was then resized to cover that gain as well as the larger control-port capacitance, as the note "Filter: phase margin over the control window" describes, and the row is met at all three corners.
