# qmon bench: run time of a skew

A skew runs the whole conversion sequence at 4 GHz, so its cost is set by the waits that the monitor needs and by the cost of a nanosecond of transient. The first harness drove each logic line through a pair of kit inverters, which doubled the CPU time of a 30 ns run on the behavioural stand-in (16 s against 7 s). Each line now drives the monitor through 2 kohm, about the output impedance of a small gate. The d_cosim instance makes ngspice lower trtol to 1 for the whole circuit. `xtrtol=7` restores the usual value and cut a 30 ns run on the monitor cells from 12663 to 8963 time points.

The waits come from a settling run of the monitor cells at tt with fixed controls. The detector filter settled with about 45 ns and the ladder tap with about 5.5 ns, so the bench waits 300 ns after the enable and after each switch and 26 ns after each code. The sequence then lasts 1.75 us. The first signoff run at tt (skew -10 degrees) took 3889 s of CPU for that transient, about 2.2 s a nanosecond. Five skews therefore cost about 5.4 CPU-hours a corner, and the 13 runs of the two monitor rows cost about 70 CPU-hours, far beyond the plan's 2 minutes a run. Only a faster detector filter can shorten the waits.
