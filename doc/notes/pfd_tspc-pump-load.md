# pfd_tspc: output pulses collapsed on the pump switch gates

In the closed loop at tt the reference-to-feedback offset at the detector inputs settled near -30 ps. The offset bench (refbuf, pfd_tspc, pump and filter on bias_cgm, tt, vcp at 1.07 V) put the zero-charge offset at -25.5 ps, with +26.9 fC per reference cycle at zero offset. The charge changed by 1.0 fC per ps of offset, 2.5 times the 0.4 fC/ps of a 400 uA pump.

The detector outputs were sized for 10 fF of pump gate, but each output drives one 38/0.15 um steering switch, which takes the charge of 29 fF (pfet) to 40 fF (nfet) over a full swing. The final inverters (3.1/1.2 um) could not swing that load within the 160 ps reset pulse. At zero offset up peaked at 0.97 V and upb bottomed at 0.46 V, and dn and dnb reached 0.92 V and 0.29 V. The pfet pair (source near 1.2 to 1.5 V) and the nfet pair (source near 0.2 to 0.9 V) then steered different fractions of their current during these runt pulses, which gave the net up charge. The block benches did not show it, because the detector bench loads its outputs with 10 fF and the pump bench drives the switches from ideal 30 ps edges.

Each output now has its own inverter (pfet 12 um in four fingers, nfet 4.8 um), fed from the aligned pair of the opposite polarity, so the alignment from the cross-coupled pair is kept and the reset loop is not loaded. The outputs now swing rail to rail with 10-90 % edges of 53 to 68 ps into the pump, and the charge slope near lock is 0.56 fC/ps. With the old reference buffer the zero-charge offset moved to +10.9 ps, which is the input asymmetry of the detector itself (see the note "pfd_tspc: slow reference edge against a fast feedback edge"). In the detector bench, whose 10 fF loads are far lighter than the pump, the output pairs now cross within 6 ps of each other, and the reset pulse (184 ps) and the minimum output pulses (155 to 158 ps) are unchanged.
