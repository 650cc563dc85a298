# qvco_core: tuning curve read late on a fast vctrl ramp

Bench `qvco` ramps vctrl across the window in 10 ns (about 0.11 V/ns). The varactor gates are AC-coupled, and part of each vctrl change reaches them through the varactor capacitance. The gate bias then recovers with a time constant of about 35 ns at ss. During the ramp the gates lag behind their static level, so the curve is read at a vctrl roughly 0.1 V lower than the one that produces it.

On the same schematic netlists at vdd/2 and on the start-up band, the ramp gave 3.980 GHz at tt and 4.002 GHz at ss, where the static runs of `benches/dev/qvco_tb.sp` with fixed vctrl gave 3.999 GHz and 4.027 GHz. Kvco at vdd/2 agrees within about 10 %. The band search parks vctrl for microseconds, so the static figures are the ones the loop sees.

Reach and the band ends read from the ramp are pessimistic at the top of the window, by about 15 MHz at ss. A ramp of 40 ns or more would read the static curve. Smaller gate resistors shorten the time constant, but 10 kOhm cost 3 % of the swing at tt and ss, and the gate resistors were kept.
