# qvco: band reach at the slow and fast corners

On the first QVCO core, with the varactor gates on the tank, bench `qvco` met the reach row at tt (77.9 MHz) and missed it at ss and ff. At ss the tuning curves flattened above about 1.1 V, and code 7 reached only 27.9 MHz above its frequency at vdd/2. At ff the steep part moved up the window, and code 7 reached only 50.1 MHz below it. Coverage and overlap were met at every corner (3.51 to 4.20 GHz at ss, 3.84 to 4.59 GHz at ff).

The cause was the varactor bias, which followed the tank level. The steepest part of the measured control-port C-V sat near 0.7 V at ss, 0.9 V at tt and 1.1 V at ff, while vdd/2 moves by only 90 mV between ss and ff. The fix is the core with MIM-coupled varactors biased from a vdd ladder in three sections, described in the note "qvco_core: varactor centre moving with the corner". With that core the row is met at every corner, the worst being 74.5 MHz at ss.

The ladder now has four sections, and the lowest is larger than the others (note "qvco: band reach at -40 C with the capacitors high").
