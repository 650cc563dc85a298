# qmon bench: smooth clock sources

Bench qmon_tails adds 60 runs of the monitor deck to sign-off, against 65 for bench qmon, so the deck had to get cheaper before the row could join. Its clock sources were piecewise-linear pulse trains with 30 ps edges, which put eight breakpoints in every 4 GHz cycle, and ngspice restarts with a short step after each. At tt and -10 degrees the run took 41,077 time points and 140,358 iterations.

Each source is now a B-source, high - high/2 (1 + tanh(3 sin(phase))), with the mid-points of its edges where those of the pulse train were, switched on and off by tanh steps of 10 ps in the middle of a high phase. It has no breakpoints. The same run took 26,267 to 26,973 time points at sharpnesses of 2.9 and 3.1, and 63.0 s of analysis time against 92.9 s for the pulse train when both ran at once (sharpness 2.65, scratch copies of the tt deck outside sign-off). `.option klu` saved about 3 % more and was left out.

The sharpness sets the slope at the crossing, which the clock drivers respond to. At 2.65 the crossing has the slope of the 30 ps linear edge, and the held detector levels were 1.9 % below those of the pulse train. At 3 they are within 0.3 % at tt, at -10 and +10 degrees (bench qmon, the replica ladder, before and after). The readings at tt stayed the same (±10.50, ±5.50 and +0.25 against 0.00), at ss they moved from ±8.50 to -9.00 and +9.25, and at ff from ±11.50 to -11.50 and +11.25.

A run of a skew took 56 to 74 s of CPU with up to eight runs going, against 111 to 116 s for the pulse train with ten.
