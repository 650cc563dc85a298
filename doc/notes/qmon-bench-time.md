# qmon bench: run time of a skew

A skew runs the whole conversion sequence at 4 GHz, so its cost is set by the waits that the monitor needs and by the cost of a nanosecond of transient. The first harness drove each logic line through a pair of kit inverters, which doubled the CPU time of a 30 ns run on the behavioural stand-in (16 s against 7 s). Each line now drives the monitor through 2 kohm, about the output impedance of a small gate. The d_cosim instance makes ngspice lower trtol to 1 for the whole circuit. `xtrtol=7` restores the usual value and cut a 30 ns run on the monitor cells from 12663 to 8963 time points.

With the single-pole filter (45 ns) the bench waited 300 ns after the enable and after each switch and 26 ns after each code, so a skew lasted 1.75 µs with the clocks running throughout. The first signoff run at tt (skew -10 degrees) took 3889 s of CPU for that transient, about 2.2 s a nanosecond, and five skews would have cost about 5.4 CPU-hours a corner.

The bench now runs on the two-section filter with its hold (note "qmon_rc: two-section filter with a hold"). The sequencer tracks for 24 ns after the enable and 30 ns after each switch, and the clock sources run only from 1 ns before each track phase to 1 ns after the edge that closes the hold, 122 ns of a 441 ns run. With the clocks stopped ngspice takes steps of up to 200 ps, apart from the 10 ps steps forced for 0.5 ns after each strobe (note "qmon_cmp: decisions lost to the time step"). A run of 40 ns with the clocks on took 20 s (8955 points), and 60 ns more with them off took 4.3 s.

Measured with `signoff sim signoff/cadquadclock.toml qmon --corner C --samples 0 -j 1`, the three corners at once on an otherwise lightly loaded machine, a run of five skews cost 463 s of CPU at tt, 418 s at ss and 455 s at ff, 81 to 99 s a skew. The bench's time-out is 20 minutes.
