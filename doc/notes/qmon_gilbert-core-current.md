# qmon_gilbert: core current against node capacitance

With 20 µA in each core and 2 µm lower and 1 µm upper devices, the detector read only 0.48 mV/deg at tt, about an eighth of the ideal 80 µA times 4 kΩ over 90 degrees, although the port buffers switched cleanly and the crossing times of their outputs moved by the expected 7 ps for 10 degrees. Driving the cores straight from the clock drivers still gave only half the ideal slope.

After each lower-port edge, the common source of the quad that has just been connected must be pulled down from where it floated, about 0.4 V, using the tail current alone. At 20 µA on about 4 fF this takes some 80 ps, longer than the 62 ps to the next upper-port edge, so the upper edge falls inside the recovery and steers little current.

Each core now runs 40 µA (two vbn units) with 1 µm lower and 0.5 µm upper devices into 4 kΩ loads. The detector testbench gave 3.83 mV/deg at tt and 3.81 mV/deg at ss.
