# Model: Kvco at the ends of the control window

A fourth-order polynomial fitted to the whole tuning curve of a band gave a negative Kvco (-31 MHz/V) at vctrl 1.4 V in band 7 at tt, where the measured curve still rises by about 55 MHz/V. The QVCO's gain falls steeply toward both ends of the window, and the polynomial overshoots there.

The phase margin now takes Kvco and the varactor capacitance at each point from a quadratic fitted to the measured points within 0.1 V of it. The polynomial stays in the Verilog-A model, where its error shows as a frequency offset (at most 15 MHz at tt) that the loop removes, and not as a gain.
