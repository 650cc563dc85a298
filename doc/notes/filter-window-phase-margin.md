# Filter: phase margin over the control window

Bench `model` takes the phase margin at 21 points of the control window (0.4 V to vdd − 0.4 V) in both end bands, with the varactors' control-port capacitance behind R3 as C3, the divider's delay and half a reference period of sampling delay. On the reworked QVCO core and the first filter (R1 5.0 kohm, C1 70 pF, C2 1.77 pF, R3 1.5 kohm, sized for Kvco 150 to 300 MHz/V and C3 0.5 to 1.2 pF) it gave 56.9 degrees at tt, 56.5 at ss and 42.5 at ff, against at least 50.

Two limits met at opposite ends of the window. At ff, band 7 at vctrl 0.4 V, Kvco falls to 71 MHz/V, the crossover to 0.67 MHz, and the R1-C1 zero near 0.45 MHz no longer lifts the phase. At ss, band 0 near 0.8 V, the crossover reaches 3 MHz, and C3 (up to 1.8 pF, more than the plan's 1.2 pF) adds to C2 and pulls the second pole down towards it.

The fix keeps the QVCO and widens the spacing of zero and pole: R1 6.5 kohm (L 26.5 um), C1 84 pF (four 102.3 um squares), C2 0.88 pF (20.8 um square) and R3 1.2 kohm (L 4.1 um). A sweep of R1, C1, C2 and R3 over the fitted Kvco, C3 and pump current of the three corners, before the change, predicted 60.5, 55.1 and 56.5 degrees. The model bench then gave 60.9 degrees at tt, 55.6 at ss and 55.9 at ff (worst points band 0 at 1.05 V, band 0 at 0.81 V and band 7 at 0.4 V). The highest crossover is now about 4 MHz, a thirtieth of the reference.

C1 grows by 20 % in area. The smaller C2 lets more of the pump's ripple through to vctrl, which the reference-spur bench has to show.
