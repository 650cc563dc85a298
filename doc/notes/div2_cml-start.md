# div2_cml start-up in simulation

The buffer and div2_cml simulated alone, driven by a symmetric tank and without initial conditions, did not divide at 3.6 and 4.4 GHz. Both latch outputs sat at about 1.53 V and followed the clock in common mode only. A noiseless simulation of a symmetric circuit keeps the exact symmetric solution, and nothing in that bench pushed the latches off it. On silicon, device noise and mismatch do.

The complete divider started in every run, both from the DC operating point and from a 2 ns supply ramp, because the loads behind div2_cml are not exactly symmetric. A bench that holds div2_cml without the rest of the chain must set `.ic v(<inst>.mp)=vdd v(<inst>.mn)=vdd-0.5` (for example) to start it.
