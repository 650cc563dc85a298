# Noise: shared bias added in power

One bias_cgm feeds the QVCO tails, the pump and the divider's CML tails, but the budget simulated a copy of it for each block and added the blocks' terms in power, as if their bias noise were independent. The noise of one bias device moves every block at once.

The bias_cgm part of each source is now kept apart (the xbias devices of the pump's and the QVCO's .noise and the vbn term of the divider), carried to the output through its own block's transfer, and added in amplitude with one sign for all. The rest adds in power (note "Noise budget").

In bench `noise` at ss (`signoff sim signoff/cadquadclock.toml noise --corner ss`), the bias parts at the lock point are 447 fs from the QVCO, 61 fs from the divider and 19 fs from the pump, and together 519.6 fs. The total is 619.6 fs, against 564.0 fs with the same parts added in power. At the window's high end, the worst point, the shared term is 821.4 fs and the total 876.3 fs, against 815.6 fs in power.
