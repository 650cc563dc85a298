# Noise: pump noise weighted by the reset pulse's duty

The pump term of the budget weighted the density of the pump with both switches on by the reset pulse's duty d, about 2.3 % at ss. That is right only for noise that is white far beyond the reciprocal of the 187 ps pulse. Noise slower than the pulse (flicker, the replica amplifier and the bias) reaches the filter with d², so the pump term was an upper bound and the largest term of the budget.

The on-state and off-state densities are now swept from 1 kHz to 100 GHz and gated by the pulse train, the sum over the reference harmonics of d²·sinc²(k·d) times the density at |f − k·f_ref| (note "Noise budget"). A white density still gives d·S, and the tests check that, that slow noise gives d² and not d, and that noise near a harmonic comes down with its own sinc² weight.

In bench `noise` at ss (`signoff sim signoff/cadquadclock.toml noise --corner ss`, filter R1 4.706 kohm and C1 187.6 pF, div_inbuf and div2_cml extracted), the pump term at the lock point (band 2, 0.916 V) is 123.8 fs with its bias_cgm part, against 426.6 fs from the same run weighted by the duty. The drop is larger than the 494 to 269 fs that weighting by d² with a flat floor at 100 MHz had suggested, because the on-state density above 100 MHz falls to about 14 pA/√Hz near 1 GHz. The pump's bias_cgm part is only 19 fs. With both switches on, the bias moves the up and down sources alike and the output takes their difference.
