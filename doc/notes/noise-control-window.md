# Noise: QVCO at one control voltage

The budget took the QVCO source at the lock point alone, and the phase-noise figures quoted for the QVCO came from other runs at other control voltages. The QVCO's ISF mean, its response to a tail current step and its gain change across the window, and the loop that shapes its noise changes with them.

Bench `noise` now works out the whole budget at the lock point and at both ends of the control window (0.4 V and vdd − 0.4 V in the lock band), prints the jitter, each term and the QVCO's L(1 MHz) at each, and reports the worst as `jitter_ps`. To keep the run short, the QVCO at the window's ends is measured with three kicks a node and a 70 ns dc step run that takes its time constant from the lock point (note "QVCO phase noise from the impulse sensitivity function").

| Control voltage (band 2, ss) | Kvco (MHz/V) | ISF means, sum (rad/pC) | dc step, fast (rad/pC) | QVCO L(1 MHz) (dBc/Hz) | Jitter (fs) |
|---|---|---|---|---|---|
| 0.400 V | 260.4 | −0.190 | −0.241 | −104.6 | 601.1 |
| 0.916 V, lock point | 286.4 | −0.230 | −0.238 | −102.3 | 619.6 |
| 1.310 V | 218.3 | −0.086 | −0.085 | −95.6 | 876.3 |

These are from `signoff sim signoff/cadquadclock.toml noise --corner ss` with filter R1 4.706 kohm and C1 187.6 pF. The high end is the worst. There the ISF mean nearly vanishes, so the slow mode (0.096 rad/ps/A a node, against 0.104 at the lock point) sets the QVCO's sensitivity to the bias noise at low frequency, and the QVCO term with its bias_cgm part is 762 fs. Before, the run gave the lock point alone (0.636 ps at ss, on the earlier filter).
