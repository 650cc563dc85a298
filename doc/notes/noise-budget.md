# Noise budget

The integrated jitter of cadquadclock is an estimate from simulated sensitivities and device noise. It is worked out at the end of the `model` bench by `scripts/noise_budget.py`, after the lock runs, at the lock point of the fitted loop: the band nearest 4.000 GHz and the vctrl at which that band's measured tuning gives 4.000 GHz. The bench prints `jitter_ps`, the rms jitter of the QVCO output from 10 kHz to 62.5 MHz, and writes `noise.csv` (phase noise of every source and the total, in dBc/Hz) in its run folder. `make noise-plot` runs the bench at ss and draws `doc/phase_noise.png` from that table.

## Sources

Every density is one-sided. Phase noise in dBc/Hz is 10·log10(S_phi/2), and the jitter is the square root of the integral of the total S_phi over the band, divided by 2π·4.000 GHz.

| Source | Simulation | Density at its own port | Power transfer to the output phase |
|---|---|---|---|
| pump | .noise of the pump and its bias_cgm, output held at the lock voltage, both switches off and both switches on | output current S_i (A²/Hz), duty weighted | S_i·(2π/Icp)²·N²·\|G/(1+G)\|² |
| filter resistors | .noise of the filter cell (kit resistors and MIM capacitors) with the pump port open and the measured control-port capacitance as load | voltage at vctrl (V²/Hz) | (Kvco/f)²/\|1+G\|² |
| QVCO | free-running QVCO phase noise from its impulse sensitivity function | S_phi of the I output | 1/\|1+G\|² |
| divider | phase noise of the feedback edge at the detector | S_phi at 125 MHz | N²·\|G/(1+G)\|² |
| reference buffer | phase noise of ref_buf at the detector | S_phi at 125 MHz | N²·\|G/(1+G)\|² |

The open-loop gain is G(f) = Icp·Z(f)·Kvco·exp(−j2πfτ)/(j·f·N), with N = 32, Z the filter's transimpedance from the pump to vctrl with the control-port capacitance as C3, and Kvco in Hz/V. Icp, Kvco and the control-port capacitance are taken at the lock voltage as the phase-margin check takes them, and τ is half a reference period plus the divider and detector clock delays. The sources are uncorrelated and add in power.

## Approximations

The pump is cyclostationary. In lock both switches are on for the detector's reset pulse once each reference period and off otherwise, so each state's output current density is weighted by its share of the cycle (the reset pulse times 125 MHz, about 2.4 %). This is exact for noise that is white well beyond the reciprocal of the pulse. Flicker noise and the noise of the replica loop and the bias, which are slower than the pulse, reach the filter with about the square of the duty, so their weighting by the duty itself overstates them and the pump's figure is an upper bound. Weighting the on-state density by the square of the duty, with only its 100 MHz floor at the duty itself, gave 269 fs in place of 494 fs at ss. In the on state the largest shares of the output noise come from the current sources of the replica branch, whose noise the replica amplifier copies onto the up source.

The loop is treated as continuous in time. The detector's sampling is kept only as the half-period delay, and noise above 62.5 MHz that the sampling folds into the band is neglected, which holds while the crossover stays far below the reference frequency. The pump's switching transients, its up and down mismatch, the park cell's leakage on vctrl, the detector's own device noise, supply noise and the clock buffers outside the loop are not counted.

The .noise decks set `.option sparse`. The ngspice 45 build here runs Sparse 1.3 when a deck names no solver and KLU only with `.option klu`, and under KLU it stops every .noise analysis with an error. Each analysis prints the solver it uses ("Using SPARSE 1.3 as Direct Linear Solver"), and the bench fails if that line is missing.

## Results

The bench was run with `signoff sim` at each corner, with div_inbuf and div2_cml extracted and the other cells schematic. Every figure is rms jitter from 10 kHz to 62.5 MHz, an estimate from simulated sensitivities and device noise.

| Corner | Band, vctrl | Pump | Filter resistors | QVCO | Divider | Reference buffer | jitter_ps |
|---|---|---|---|---|---|---|---|
| ss | 2, 0.883 V | 494 fs | 106 fs | 216 fs | 280 fs | 24 fs | 0.617 |
| tt | 4, 1.027 V | 451 fs | 89 fs | 255 fs | 225 fs | 22 fs | 0.573 |
| ff | 6, 0.976 V | 401 fs | 72 fs | 416 fs | 137 fs | 16 fs | 0.599 |

The integral is taken on 191 points from 10 kHz to 62.5 MHz (50 a decade), exact for a power law between neighbouring points, and it moves by less than 0.03 % when every other point is left out. The budget's own .noise deck and integration take about 4 s. The QVCO and edge sources take about 11 minutes a corner, so the `model` bench runs for about 17 minutes at ss. The plot `doc/phase_noise.png` is drawn from the ss run in the table.
