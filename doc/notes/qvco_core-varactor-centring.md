# qvco_core: varactor centre moving with the corner

The varactor gates sat on the tank, so their bias was the tank level minus vctrl. The tank level follows the core (1.045 V at ss, 1.13 V at tt, 1.24 V at ff), and the steep part of the pfet_01v8 C-V moves by itself too. A small-signal sweep of one varactor put the middle of the accumulation edge near Vgb = 0.12 V at ff, 0.22 V at tt and 0.35 V at ss. At ss the flat part of the tuning curve landed in the middle of the window, and Kvco at the lock point fell to about 110 MHz/V.

The varactors are now coupled to the tank through 0.56 pF MIM capacitors, and each gate is biased through 19 kOhm of res_high_po from a ladder across vdd. The varactor is split into four sections per side, biased at 0.38, 0.55, 0.72 and 0.89 of vdd. Each section has a steep region about 0.4 V wide, and together they keep Kvco between about 150 and 290 MHz/V over most of the window at every corner. A single section of about the same total width gave 550 MHz/V at its centre and under 100 MHz/V at the ends. Three sections at 0.4, 0.6 and 0.8 of vdd flattened the curve at the top of the window at ss, and the lowest band reached only about 69 MHz above its frequency at vdd/2 there.

With source and drain on vctrl, the varactor also inverts when the gate falls about 0.5 V below the well. At ss that came inside the window, and the top of the tuning curve turned back (Kvco of -20 MHz/V at 1.3 V). Source and drain are now on vss, which keeps their junctions reverse biased and leaves no source of holes for a channel. The capacitance then keeps falling into deep depletion (0.05 pF for 30 um2 of gate), where the varactor Q at 4 GHz is 30 to 50.

The gates are AC-coupled, so a step of vctrl moves them by about Cv/(Cc+Cv), up to about 0.15 of the step, until the bias network drains the charge. With the 19 kOhm gate resistors on a first ladder of 67 kOhm at its taps, the time constant works out at about 120 ns by hand, which would put a pole-zero pair near 1.3 MHz, inside the loop band. The ladder now draws 56 uA and each tap has 0.5 pF to vss. After the tank level stepped at start-up, the gates then settled with a time constant of about 35 ns at ss. That leaves a pole-zero pair near 4.5 MHz with a depth of about 13 %, which costs the loop at most about 4 degrees of phase.

The varactor is still lossy in accumulation (Q about 7 at 4 GHz). The tank swing is therefore about 20 % lower at the bottom of the window than at the top, as before.

The lowest section (0.38 of vdd) was later made 40 um wide with a 0.86 pF coupling capacitor, half as large again as the other three, for the reach below vdd/2 at -40 C (note "qvco: band reach at -40 C with the capacitors high"). Its gate charge drains through the same 19 kOhm, so that section's time constant is about 1.5 times the others' by hand. This was not simulated on its own. The loop benches run with it.
