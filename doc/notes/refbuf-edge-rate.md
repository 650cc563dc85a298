# refbuf: output edge too slow

The first buffer (0.42/1.0 µm, then 0.84/2.0 µm) gave a 117 ps rising edge (10 to 90%) into the PFD ref input and its 10 fF wire, against the 100 ps limit. The pad edge is slow (100 ps from the source, then 50 Ω into 1 pF), so the small first stage also switched slowly. The slow ref edge moved the PFD's zero-offset point by about 20 ps, because the stacked NMOS of the flip-flop switch above mid-supply and a slow edge crosses that threshold late. The stages are now 0.64/1.5 µm and 1.6/4.0 µm, which give 72 ps rising and 57 ps falling at tt, and the residual offset at the PFD inputs is below 6 ps.

In the loop the reference edge at the detector, with 10 fF of logic load on ref_buf, was still 101 ps against 45 ps on fb, and the detector fired about 11 ps later on the slow input. The stages were widened again to 1.1/2.6 um and 3.2/8.0 um, which gives 48 ps rising and 41 ps falling in the block bench and about 62 ps in the loop load (see pfd_tspc-input-edges.md).
