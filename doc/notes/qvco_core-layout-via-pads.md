# qvco_core layout via pads

The first drawing of qvco_core failed two DRC rules in the run `signoff run signoff/cadquadclock_qvco.toml --only drc,lvs`. The KLayout deck found 28 errors of m2.5 (metal 2 must enclose a via1 by 0.085 µm on two adjacent edges) and Magic 108 of met2.5, all where a metal 2 wire ends on a via1, such as the ladder taps at the foot of each RB, the well taps of the varactors and the drops onto the vss spine. The shared via1 of the divider's script draws metal 2 only as large as the via, which is enough where a track runs on past it, but not at the end of a wire. The same run found 18 errors of m3.6 in the KLayout deck and 54 of met3.6 in Magic (metal 3 area under 0.24 µm²) at the via2 and via3 stacks of the supply straps and the ladder capacitors, whose metal 3 pad was 0.4 µm square.

Every via1 of qvco_core now gets a metal 2 pad of 0.32 µm square, drawn in its own script so that the divider's GDS stays as it was, and the metal 3 pad of the new via3 primitive is 0.5 µm square. The next run of the same command had no DRC error in either deck.
