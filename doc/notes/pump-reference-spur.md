# Pump reference spur

Bench `pump` (`scripts/pump_spur.py`) holds bias_cgm, refbuf, pfd_tspc, pump, filter and park on transistors, locked in phase at the corner's own lock voltage, and takes the reference spur from the ripple on vctrl. The QVCO gain comes from a run of the QVCO itself at the same corner and in the same command, so the figure follows the corner and the mismatch sample.

## Oscillator gain and control port

The QVCO runs with both qvco_core cells, the coil pi models and the tank load that the model bench uses (div_inbuf and two clkbuf instances, measured as a capacitance at 4.000 GHz). Two runs of 10 ns at vctrl = vdd/2 give the frequency of band 4 and of its neighbour toward 4.000 GHz. The band nearest 4.000 GHz at vdd/2 is found from the two and the band step between them. A third run on that band ramps vctrl across the control window (0.4 V to vdd − 0.4 V) at 0.03 V/ns. A quadratic fitted to the cycle frequencies within 0.1 V gives the vctrl of 4.000 GHz (the lock voltage) and Kvco there. The mean current of the ramp source over groups of four cycles gives the control-port capacitance at the same point, which is the large-signal value with the tanks oscillating.

## Locked bench

| Element | Stands for |
|---|---|
| 125 MHz pulse, 100 ps edges, 50 ohm and 1 pF | reference pad and wire, as in the loop benches |
| 125 MHz pulse, 60 ps edges, through 1 kohm | fb from the output inverter of tspc_div16 |
| tspc_div2 with 20 fF on clk_logic | the other load on fb |
| cp_en high and park low, each through 2 kohm | the logic outputs |
| cap_mim_m3_1 sized to the measured port capacitance | the varactor wells of both qvco_core cells |

The control port is a MIM capacitor and not the varactors held at a tank bias, because varactors at rest show their small-signal capacitance and not the large-signal value that the filter sees in operation. The MIM is sized from the corner's own MIM parameters (sw_cap_mim_ca, sw_cap_mim_dw), so it has the measured capacitance at every corner. vcp, vc1, vctrl and the pump's dump node start at the lock voltage by .ic, with the detector reset.

The fb delay at which the net pump charge is zero is found by a search. Each run lasts 10.5 reference periods, and the mean voltage across R1 (vcp − vc1) over the last eight is the net pump current into C1. The first run has both sources aligned, the second moves fb so the edges meet at the detector inputs, and later runs take secant steps on that voltage (false position once it has taken both signs, never more than 1 ns at a time). The search runs at a 20 ps maximum step until the predicted correction is below 0.5 ps, and finishes at a 5 ps step. At 20 ps the ripple read about 8 % low and the zero-charge point moved by about 1 ps (tt), so only the 5 ps runs give the figure. The ripple settles within one reference period of the start (tt).

## Spur

The ripple on vctrl is taken over the last eight whole reference periods of the final run. The straight line through the per-period means is removed first, which takes out any residual drift and leaves a periodic ripple unchanged. The peak amplitude A of each harmonic then gives beta = |Kvco| A / (k f_ref), and the spur is 20 log10(beta/2). The bench prints the 125 MHz spur as ref_spur_dbc and logs the 250 MHz and 375 MHz spurs with the lock voltage, Kvco, the port capacitance, the fb offset at the detector and the pump's up and down currents from 3 ns pulses at the lock voltage. It exits non-zero on any failed run, a search that does not converge in eight coarse and four fine runs, a ripple whose two halves differ by more than 10 %, or a record that does not hold whole periods.

## Results

Runs of `signoff sim signoff/cadquadclock.toml pump`, with div_inbuf drawn and the other cells on their schematic netlists.

| Corner | Band | vctrl (V) | Kvco (MHz/V) | Port (pF) | Up/down mismatch | fb offset (ps) | A at 125 MHz (uV) | 125 MHz (dBc) | 250 MHz (dBc) | 375 MHz (dBc) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 0.980 | 243.4 | 1.180 | −1.02 % | 1.05 | 155.0 | −76.43 | −84.44 | −90.07 |
| ss | 2 | 0.834 | 256.3 | 1.100 | −0.99 % | 2.54 | 166.6 | −75.35 | −83.95 | −89.95 |
| ff | 6 | 0.911 | 213.2 | 1.369 | −2.16 % | 0.82 | 146.2 | −78.08 | −85.61 | −90.88 |

The fb offset is the fb crossing after the ref_buf crossing at the detector inputs. The 250 MHz and 375 MHz spurs lie 7.5 to 8.6 dB and 12.8 to 14.6 dB below the reference spur.

The ten mismatch samples at tt gave −77.78 to −75.50 dBc, with the pump mismatch at the lock voltage between −0.08 % and −3.36 % and the fb offset between −4.4 ps and +5.5 ps. A corner takes two to four minutes on one thread, with four to seven lock runs.

The figure hardly follows the pump mismatch. Sample 6 at tt (−0.08 %) and sample 3 (−3.36 %) gave −76.93 dBc and −76.43 dBc. The loop cancels the mismatch charge with an fb offset of a few picoseconds. The ripple that is left, about 150 uV at vctrl, does not follow the mismatch, so it comes from the switching of the pump during the reset pulse and not from the mismatch charge. The worst figure is 33 dB inside the specification.
