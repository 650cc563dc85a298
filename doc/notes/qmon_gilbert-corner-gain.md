# qmon_gilbert: detector gain at the slow corner

The ladder step is 20 µA times a tenth or an eleventh of the load unit, and the detector's ideal slope is its 80 µA times the 4 kΩ load over 90 degrees, so both follow the resistor and the bias together. The detector itself fell short of its ideal slope at ss. With 1 µm lower and 0.5 µm upper devices it reached 1.08 times the ideal at tt, 1.11 at ff and 0.90 at ss, and the ladder then read 1.04, 1.01 and 1.26 degrees per step (detector testbench and ladder testbench, ten units per step).

The slope depends on the current that flows at the moment a pair crosses, not on its average, and at ss (1.71 V) the crossing leaves the tail mirror only about 0.28 V. Stronger buffer pull-ups made it worse (0.76 of the ideal at ss), and a 80 µA core with 2 kΩ loads fell to 0.69.

The cores now use 1.5 µm lower and 0.75 µm upper devices, which reads 0.96 of the ideal at ss, 1.13 at tt and 1.17 at ff. With eleven units per step the detector testbench and the ladder testbench give 0.91 degrees per step at tt, 1.07 at ss and 0.88 at ff, so a 10 degree skew reads 11.0, 9.4 and 11.4 steps before trim. The spread comes from the transistor corner and is not cancelled by the chop or the exchange.
