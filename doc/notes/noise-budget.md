# Noise budget

The integrated jitter of cadquadclock is an estimate from simulated sensitivities and device noise. Bench `noise` (`python3 scripts/model_loop.py noise`) measures the blocks and fits the loop as bench `model` does, then works out the budget in `scripts/noise_budget.py` at three control voltages of the band nearest 4.000 GHz: the lock point, where that band's measured tuning gives 4.000 GHz, and both ends of the control window (0.4 V from each rail). The loop values, the pump and filter noise and the QVCO's phase noise are taken afresh at each voltage, and the sources that do not depend on vctrl (divider, reference buffer, detector) are taken once. The bench prints `jitter_ps`, the largest of the three rms jitters of the QVCO output from 10 kHz to 62.5 MHz, and writes `noise.csv` (phase noise of every source and the total, in dBc/Hz) for that voltage in its run folder. `make noise-plot` runs the bench at ss and draws `doc/phase_noise.png` from that table.

## Sources

Every density is one-sided. Phase noise in dBc/Hz is 10·log10(S_phi/2), and the jitter is the square root of the integral of the total S_phi over the band, divided by 2π·4.000 GHz.

| Source | Simulation | Density at its own port | Power transfer to the output phase |
|---|---|---|---|
| pump | .noise of the pump and its bias_cgm, output held at the control voltage, both switches off and both switches on, 1 kHz to 100 GHz | output current S_i (A²/Hz), gated by the reset pulse | S_i·(2π/Icp)²·N²·\|G/(1+G)\|² |
| filter resistors | .noise of the filter cell (kit resistors and MIM capacitors) with the pump port open and the measured control-port capacitance as load | voltage at vctrl (V²/Hz) | (Kvco/f)²/\|1+G\|² |
| QVCO | free-running QVCO phase noise from its impulse sensitivity function | S_phi of the I output | 1/\|1+G\|² |
| divider | phase noise of the feedback edge at the detector | S_phi at 125 MHz | N²·\|G/(1+G)\|² |
| reference buffer | phase noise of ref_buf at the detector | S_phi at 125 MHz | N²·\|G/(1+G)\|² |
| detector | phase noise of the pump's charge time from pfd_tspc's own devices | S_phi at 125 MHz | N²·\|G/(1+G)\|² |

The open-loop gain is G(f) = Icp·Z(f)·Kvco·exp(−j2πfτ)/(j·f·N), with N = 32, Z the filter's transimpedance from the pump to vctrl with the control-port capacitance as C3, and Kvco in Hz/V. Icp, Kvco and the control-port capacitance are taken at the control voltage as the phase-margin check takes them, and τ is half a reference period plus the divider and detector clock delays. The QVCO, divider and edge methods are described in the notes "QVCO phase noise from the impulse sensitivity function" and "Divider and reference edge noise".

## Pump gated by the reset pulse

In lock both pump switches are on for the detector's reset pulse, of width t_r, once each reference period and off otherwise. The current that each state gives is the noise of that state times a pulse train of duty d = t_r·f_ref (2.3 % at ss). Harmonic k of the train has the power d²·sinc²(k·d), and it carries the noise at |f − k·f_ref| to the offset f, so the on state gives

S_on,gated(f) = sum over k of d²·sinc²(k·d)·S_on(|f − k·f_ref|)

and the off state the same with (1 − d)² for k = 0. The sum runs over the harmonics within the .noise sweep (to 100 GHz, 799 on each side), and the harmonics past it take the sweep's top level, so a white density gives exactly d·S (and (1 − d)·S), while noise slower than the pulse is weighted by d². The two states are taken as uncorrelated. The on-state density falls from 30 pA/√Hz at 100 MHz to about 14 pA/√Hz near 1 GHz at ss, where the replica amplifier stops following, and rises slowly again above 10 GHz through the device capacitances. Static .noise of a switched pump is least sure there, and the rectangular pulse puts more weight on those frequencies than the real pulse with its 30 ps edges.

## Shared bias

One bias_cgm feeds the QVCO tails, the pump and the divider's CML tails (and the clock buffers outside the loop). Each block's bench has its own copy of it, so the part of every source that comes from bias_cgm's devices is kept apart: the devices of the xbias instance in the pump's and the QVCO's .noise, and the term of vbn in the divider's. The parts of one device in different blocks are fully correlated. Each is carried to the output through its own block's transfer, and their amplitudes are added, taking the same sign for all, since the phases of the transfers and of the blocks' responses to bias noise are not compared. This is an upper bound. The rest of each source and the other sources add in power. The budget reports each source without its bias part and the shared bias as a term of its own, so the terms add in power to the total.

## Approximations

The loop is treated as continuous in time. The detector's sampling is kept only as the half-period delay, and noise above 62.5 MHz that the sampling folds into the band is neglected, which holds while the crossover stays far below the reference frequency. The pump's switching transients, its up and down mismatch, the park cell's leakage on vctrl, supply noise and the clock buffers outside the loop are not counted. At the window's ends the QVCO is evaluated with a shorter set of kicks and the lock point's slow-mode time constant (note "QVCO phase noise from the impulse sensitivity function").

The .noise decks set `.option sparse`. The ngspice 45 build here runs Sparse 1.3 when a deck names no solver and KLU only with `.option klu`, and under KLU it stops every .noise analysis with an error. Each analysis prints the solver it uses ("Using SPARSE 1.3 as Direct Linear Solver"), and the bench fails if that line is missing. The pump's decks write every device's noise, and the bench fails if the devices do not add up to the output density within 2 %.

## Results

Bench `noise` at ss, `signoff sim signoff/cadquadclock.toml noise --corner ss`, with the loop filter at R1 4.706 kohm, C1 187.6 pF, C2 1.010 pF and R3 1.447 kohm, div_inbuf and div2_cml extracted and the other cells schematic. Every figure is rms jitter from 10 kHz to 62.5 MHz, an estimate from simulated sensitivities and device noise. Each source's term leaves out its bias_cgm part, which is in the shared row.

| Term (fs) | 0.400 V | 0.916 V, lock point | 1.310 V |
|---|---|---|---|
| pump | 118.3 | 122.3 | 109.1 |
| filter resistors | 106.9 | 110.5 | 95.3 |
| QVCO | 133.5 | 111.8 | 111.2 |
| divider | 219.8 | 231.7 | 207.5 |
| reference buffer | 17.7 | 18.9 | 16.5 |
| detector | 135.3 | 141.9 | 128.4 |
| bias_cgm, shared | 501.1 | 519.6 | 821.4 |
| total | 601.1 | 619.6 | 876.3 |
| QVCO L(1 MHz), free running (dBc/Hz) | −104.6 | −102.3 | −95.6 |
| Icp, Kvco, control port | 362 uA, 260 MHz/V, 1.70 pF | 377 uA, 286 MHz/V, 1.19 pF | 377 uA, 218 MHz/V, 0.82 pF |

`jitter_ps` is 0.8763, at 1.310 V. There the QVCO's ISF mean nearly vanishes, its slow mode alone sets its sensitivity to the bias noise at low frequency, and the QVCO's bias part (754 fs before the amplitudes are added, against 447 fs at the lock point) sets the jitter. With bench `loop10`'s 24.6 mW at ss, the figure of merit 10·log10((jitter/1 s)²·(power/1 mW)) is −227.2 dB.

The same run, taken the earlier way (pump weighted by the duty, no white QVCO noise at low offsets, bias parts in power, no detector), gives 566.3 fs at the lock point and 731.5 fs at 1.310 V. The run before these changes, on the earlier filter (R1 7.633 kohm, C1 93.8 pF), gave 636.3 fs at the lock point alone. The notes "Noise: pump noise weighted by the reset pulse's duty", "Noise: QVCO white noise at low offsets", "Noise: QVCO at one control voltage", "Noise: shared bias added in power" and "Noise: detector device noise not counted" give each change.

The integral is taken on 191 points from 10 kHz to 62.5 MHz (50 a decade), exact for a power law between neighbouring points, and it moves by less than 0.03 % when every other point is left out. The run took 1148 s of user and 15 s of system CPU time on one thread (`/usr/bin/time`), against 828 s and 10 s before these changes. The QVCO at the lock point takes about 260 s, the divider about 295 s, each end of the window about 120 s, the detector about 55 s and the block measurements most of the rest.
