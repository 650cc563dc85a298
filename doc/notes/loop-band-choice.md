# loop: band code taken from the supply

The loop decks first took the band code from the supply voltage (2 below 1.75 V, 6 above 1.85 V, 4 otherwise), with vctrl preset to 1.07 V at every corner. The code stood in for the band search, but it followed the supply and not the circuit, so a corner crossing such as ff at 1.71 V would have been given the code of ss. Nothing in the run showed that the code was wrong, because the loop locked on whatever band it was given or railed without an error.

Each loop deck now runs the band search on the transistor IP before its own runs. The trials are short free-running runs with park on, the pump off and the reference held off, so vctrl sits at vdd/2 as it does during the search in the logic. The VCO frequency is taken over 32 tank periods from 6 ns, after the start-up kick has settled. Each bit is set from the top, and a trial faster than 4.000 GHz keeps its bit. The result r is the last fast code, and the band is whichever of r and r+1 ran nearer 4.000 GHz. When no trial was fast, code 000 gets a fourth trial. The chosen band then runs twice more with park open and vctrl held by the bench source, first at vdd/2 and then at the voltage that a gain of 250 MHz/V would predict. The lock preset is the straight-line interpolation of the two to 4.000 GHz, limited to the control window.

The decks print the outcome as band_code and vctrl_preset_v, and the trial frequencies in the log. No result passes from one deck to another.

| Corner | Band trials at vdd/2 (GHz) | band_code | vctrl_preset_v (V) |
|---|---|---|---|
| tt | 4: 3.948, 2: 4.105, 3: 4.028 | 3 | 0.831 |

These figures come from bench loop10 on the schematic netlists with the first QVCO core.
