# Pump start-up after a supply ramp

The up source of the pump takes its gate (gp) from the replica amplifier, which holds the replica node at the dump node so that the up current matches the down sink. The operating point of the loop decks converges poorly around the dump buffer and the replica loop (see the note "loop: preset dropped by the operating point"), and an .ic on gp helps gmin stepping. That raised the question whether the amplifier has a second stable state at power-up, such as gp at vdd with the up source off. No such state was found, so the pump is unchanged and has no start-up path of its own.

## Bench

The pump_start testbench (row pump_start) ramps the supply from zero in 1 us with bias_cgm and the pump, and the pump is enabled throughout. The detector and logic lines are driven through 2 kohm, with the idle-high lines and the enable ramping with the supply. The output is held at vdd/2 by the measuring source. At 3 us the bench gives one 3 ns pulse of up alone and then one of dn alone, and averages the output current over 1.6 ns inside each. The row judges the smaller of the two currents. A run of one corner (four supply and temperature points) takes about 32 s of CPU.

## Results

Schematic, signoff sim of pump_start at tt, ss and ff, each at both ends of supply and temperature.

| corner | temp (C) | vdd (V) | up (uA) | down (uA) |
|---|---|---|---|---|
| tt | -40 | 1.71 | 289.6 | 293.2 |
| tt | -40 | 1.89 | 303.9 | 309.5 |
| tt | 125 | 1.71 | 438.7 | 444.9 |
| tt | 125 | 1.89 | 456.1 | 463.2 |
| ss | -40 | 1.71 | 252.0 | 254.3 |
| ss | -40 | 1.89 | 264.5 | 268.8 |
| ss | 125 | 1.71 | 375.0 | 379.1 |
| ss | 125 | 1.89 | 389.3 | 394.4 |
| ff | -40 | 1.71 | 349.4 | 356.2 |
| ff | -40 | 1.89 | 366.6 | 374.9 |
| ff | 125 | 1.71 | 542.4 | 553.3 |
| ff | 125 | 1.89 | 565.4 | 577.0 |

Up and down agree within 2.3 % everywhere, so the replica loop reached its working state in every run. The spread of the currents follows the bias current, which falls when cold. A first bar of 300 uA failed the working pump at tt and ss, -40 C, so the row's bar is 220 uA. A disabled pump reads below 1 uA on the same bench (ss, -40 C, 1.71 V).

## Attempts to reach a wrong state

Scratch copies of the pump_start deck were run at ss (-40 C, 1.71 V and 1.89 V), ff (-40 C, 1.89 V and 125 C, 1.71 V) and tt (-40 C, 1.71 V), all on the schematic. Each case below was tried at all five points.

| case | start | gp settled within 10 mV by |
|---|---|---|
| 10 ns supply ramp | supply, enable and output all ramped in 10 ns | 0.27 to 0.58 us |
| enable late | pump disabled (gp held at vdd) until 1.5 us | 0.22 to 0.52 us after enable |
| output low | output held at 0 V until 1.5 us, gp near 1.3 V | 0.11 to 0.30 us after it reaches vdd/2 |
| output high | output held at vdd until 1.5 us | before it reaches vdd/2 |
| gp at vdd | full supply, .ic gp at vdd and replica node at 0 V | 0.19 to 0.51 us |
| gp at 0 V | full supply, .ic gp at 0 V and replica node at vdd | 0.08 to 0.97 us |
| dump low | as gp at vdd, and the dump node at 0 V | 0.20 to 0.52 us |
| outputs off | gp at vdd with all four output devices of the amplifier cut off | 0.19 to 0.51 us |

Every case reached the same gp as the plain ramp well before the pulses, and gave the currents of the table above to the printed digit. An operating point with .nodeset at either rail (gp, the replica node, the dump node and the amplifier mirrors) also converged to the working state at tt and ss (-40 C, 1.71 V) and at ff (-40 C, 1.89 V).

## Operating point

The bare operating point of the bench at full supply is hard for Newton's method rather than ambiguous. At ff, -40 C, 1.89 V it needs true gmin stepping, at ss, -40 C, 1.71 V source stepping, and at tt, -40 C, 1.71 V the transient fallback. bias_cgm alone converges directly, and the pump on fixed bias voltages needs gmin stepping (tt, -40 C, 1.71 V), so the difficulty lies in the nested replica and dump-buffer loops. Every method lands on the same gp (0.410 V at tt, -40 C, 1.71 V).

Note that a scratch copy run outside signoff must set ngspice's hsa compatibility mode (set ngbehavior=hsa), as signoff does. Without it the same deck read 278.7 uA instead of 252.0 uA at ss, -40 C, 1.71 V.
