# qmon_gilbert: port buffers and the detector's corner slope

With the upper quads at 1.5 µm by 0.3 µm, each port buffer (1 µm nfet, 4.5 µm pfet) drives one lower gate and two upper gates, 2.5 times the gate area it drove before, and bench qmon read the detector slope at ss about 20 % below tt. Three port buffers were compared in scratch copies of the detector testbench at skew ±10° in the four states, with the headers of the sign-off corners and the swap cells at 2 µm and 4 µm, outside sign-off.

| Port buffer | slope tt (mV/deg) | ss | ff |
|---|---|---|---|
| one inverter, 1 µm nfet, 4.5 µm pfet (the cell as built) | 3.48 | 3.17 | 3.52 |
| one inverter, 2 µm nfet, 9 µm pfet | 3.35 | 3.29 | 3.13 |
| two inverters, 1/2 µm then 2/9 µm, fed from the other port line | 2.36 | 0.20 | 2.53 |

The two-stage buffer nearly lost the detector at ss. Its cause was not traced. The likely one is that the first stage, a plain inverter on the swap gate's slow, partial swing, sets the crossing of each pair instead of the high-crossing last stage. The single inverter stays. The wider inverter flattened the slope over the corners in this testbench, but it was not run in bench qmon, whose ss slope sat 17 % below this testbench's with the same cells (2.64 against 3.17 mV/deg), and it adds input capacitance on the port node behind the swap gates (note "qmon: clock path mismatch through the swap cells"). The ladder's own reference centres the scale instead (note "qmon_ladder: step over the corners").

A Gilbert tail fed from a local resistor reference (about 20 µA into a 4 µm by 1 µm diode) in place of vbn was run in the same testbench and gave 3.72, 2.48 and 4.56 mV/deg at tt, ss and ff (skew +10°, exchange high), so the tail stays on vbn.
