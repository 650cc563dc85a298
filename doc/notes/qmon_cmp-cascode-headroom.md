# qmon_cmp: cascode headroom

The first preamplifier had standard-vt cascodes (4 µm by 0.5 µm) with their gates on vdd. Their sources sit about 1 V above the substrate, so their threshold rose to about 0.8 V and the drains of the input pairs settled near 0.94 V at tt. The input pairs, whose gates sit 0.16 V below vdd, then had 0.12 V across them, against a saturation voltage of 0.10 V at tt and 0.126 V at ss (operating point with the inputs at vdd - 0.16 V). At ss the input devices were in the linear region, where their gm, and so the ratio of the two pairs, depends on the drain voltage.

The cascodes are now nfet_01v8_lvt devices of the same size. Their lower threshold raises the input pairs' drains by about 0.13 V, to 1.07 V at tt, 1.01 V at ss and 1.14 V at ff, which leaves about 0.25 V across the input devices at every corner. The loads were lengthened at the same time from 20 to 30 kΩ, which raised the first stage's gain from 2.3 to 3.9 at tt and still leaves 0.25 V across the cascodes at ss.
