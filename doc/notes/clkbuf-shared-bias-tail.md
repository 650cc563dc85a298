# clkbuf: pre-amplifier tail on the shared bias

The pre-amplifier tail had a reference of its own, a res_high_po from vdd into one tail unit, so the buffer current followed (vdd less Vgs)/R and moved with the supply. The tail now mirrors vbn from bias_cgm, whose constant-gm current does not follow vdd. The local reference and the dummy gate that ended vbn are gone, and the port list is unchanged.

The first try used 22 units of the 4/1 um vbn diode (W = 88 um, nf = 22), which matched the former tail current at tt. At ss, -40 C and 1.71 V (crossing ss_cold) the vbn unit carries 14.3 uA against 20.2 uA at tt, because the constant-gm current falls as mobility rises in the cold. The pre-amplifier swing fell to 0.62 V peak and the output reached only 55 % of vdd, against 91.5 % with the former tail. The first inverter has no margin there (note "clkbuf: pre-amplifier tail at ss and -40 C").

The tail is now 28 units (W = 112 um, nf = 28). The figures below come from a copy of the development testbench with the Norton tank model at each corner's common mode and swing, schematic cells and 130 fF of load (2026-12-23).

| Corner | Former tail: pre-amplifier peak (V), output (% of vdd), current (mA) | 22 units | 28 units |
|---|---|---|---|
| tt | 0.85, 102.6, 2.46 | 0.76, 102.4, 2.41 | 0.94, 103.0, 2.55 |
| ss | 0.69, 96.4, 2.14 | 0.75, 97.6, 2.19 | 0.86, 98.6, 2.29 |
| ff | 0.96, 103.5, 2.76 | 0.73, 103.1, 2.61 | 0.91, 103.6, 2.73 |
| ss_cold | 0.77, 91.5, 1.84 | 0.62, 55.4, 1.25 | 0.77, 92.9, 1.86 |
| ff_hot_low, 4.33 GHz | 0.84, 98.6, 2.68 | 0.97, 99.6, 2.80 | 1.07, 100.1, 2.92 |
| ff_rc_high, 3.65 GHz | 0.66, 103.6, 2.44 | 0.49, 102.8, 2.27 | 0.60, 103.3, 2.36 |
| ss_rc_low, 4.35 GHz | 0.95, 94.2, 2.42 | 1.00, 95.3, 2.47 | 1.07, 95.9, 2.55 |

The current excludes bias_cgm. The four buffers draw about 0.6 mW more at tt than with the former tail.

In bench quad the change leaves the quadrature error, the swing and the duty cycle within a few tenths (signoff sim with --schematic and --samples 0, 2026-12-23, every cell on its schematic). At ss the former cell was run from the same deck with its subcircuit put back. The ff pair used a later qvco_core than the tt and ss pairs, and both cells of a pair saw the same one.

| Bench quad | tt former / new | ss former / new | ff former / new |
|---|---|---|---|
| quad_error_deg | 1.49 / 1.47 | 1.78 / 1.72 | 1.34 / 1.37 |
| swing_pct | 102.6 / 103.0 | 95.3 / 97.1 | 103.8 / 103.7 |
| duty_i_pct | 47.8 / 47.8 | 48.9 / 48.9 | 46.1 / 46.5 |
| delay_i_ps | 151.9 / 149.0 | 181.8 / 177.0 | 124.9 / 124.1 |
| supply_ps_per_mv | -0.089 / -0.080 | -0.114 / -0.168 | -0.072 / -0.067 |

The supply figure at ss is the exception. It is read from 0.5 to 2 ns after the 10 mV step, and in a 22 ns copy of the ss deck the new cell reads -0.159, -0.134, -0.118 and -0.111 ps/mV over 0.5 to 2, 2 to 4, 4 to 6 and 6 to 7.7 ns after the step, while the former cell reads -0.107, -0.136, -0.139 and -0.139. The settled response is lower with the shared bias and the prompt one higher. The difference decays over a few nanoseconds, which points to the self-biased inverter settling after a common-mode step at the coupling capacitors, now that the tail current no longer rises with vdd.

Over 20 mismatch samples at tt the quadrature error is 0.20 to 4.66 degrees, and the former cell gives 0.95 to 3.73 degrees in the same decks with its subcircuit put back. The spread of the four buffer delays within a sample is 0.525 ps against 0.500 ps, so the buffers match as before, and the different worst case comes from the draws, which shift when devices are removed. A 2 mV step on vbn moves the delay by -0.087 ps/mV at tt and -0.067 ps/mV at ss, and the vbn noise of bias_cgm from 10 kHz to 62.5 MHz is 0.16 to 0.33 mV rms, so the shared bias adds at most about 28 fs to the output edges, equal on all four. Bench noise does not hold that term, since it uses the buffers only as tank load, which stays at 108.4 fF a node at ss with either cell.
