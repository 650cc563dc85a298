# qmon: clock path mismatch through the swap cells

Mismatch sample 7 of the closing sign-off run at tt read -2.0° at skew 0 (codes 9, 13, 17 and 13), a term that reverses with the chop in the codes and so is not an offset. Its skew-0 deck was run again from its own run folder, unchanged except for the saved nets, and the edges of every clock were timed at the bench's drivers, at the Gilbert ports and at the port buffer outputs in each of the four tracking phases. The drivers held I and Q within 0.03 ps of quadrature. Through the swap cells the I path was 1.65, 1.12, 1.19 and 0.37 ps slower than the Q path in the four states (c00, c01, c10, c11), and at the port buffer outputs I lagged by 1.38 ps on average, which is 2.0° at 4 GHz. The exchange removes what belongs to a port but not what belongs to a clock: I always passes one of the two I swap cells and Q one of the two Q cells, so the monitor cannot tell their delay mismatch from a skew of the clocks themselves. The same timing on the other nine samples gave a mean term of -0.53 to +0.32 ps, and the port buffers added at most 0.12 ps to it apart from sample 7 (0.30 ps).

The swap gates (1 µm nfet, 2 µm pfet) charged the port node, with the junctions of four gates and the port buffer's input on it, in about 42 ps from the clock's crossing to the port's, so a few per cent of on-resistance mismatch became a picosecond. Scratch copies of the detector testbench were run at skew 0 in the four states with the kit's mismatch models at tt (seeds 1 to 12, outside sign-off), for three gate widths. The swap cells draw their mismatch in the same order in this testbench as in bench qmon, so seed 1 gave the terms of sample 1 within 0.05 ps, and each seed gives the same draw at every width.

| swap gates, nfet/pfet (µm) | clock to port delay (ps) | I path late at the port buffers, standard deviation over 12 seeds (ps) | seed 7 (ps) |
|---|---|---|---|
| 1/2 | 41.7 | 0.51 | 1.31 |
| 2/4 | 33.0 | 0.27 | 0.69 |
| 3/6 | 29.5 | 0.20 | 0.47 |

Gates of 2 µm and 4 µm were then tried in the monitor's and the clocks' benches, and were not kept. In bench quad at tt (`signoff sim signoff/cadquadclock.toml quad --corner tt`) the smallest output swing fell from 91.3 to 89.5 % of vdd, below row clock_swing, because a closed gate shows the clock the port node's capacitance through half the resistance. The quadrature error read 1.52° as before, and 4.77° at worst over the 20 mismatch samples (4.56° before). In bench qmon, with the comparator and ladder of the note "qmon_cmp: preamplifier ahead of the StrongARM", the faster port edges raised the detector slope at tt by 8 % (3.03 to 3.28 mV/deg) and at ff by 3 %, but not at ss, so the scale read 1.14, 0.94 and 1.08 at tt, ss and ff, and the ladder would need a new fit. The gates stay at 1 µm and 2 µm, and the term stays in the reading (0.51 ps, 0.74°, over the 12 seeds). Wider gates go with the clock buffers' next rework, which must drive them.

The gates are now 2 µm and 4 µm, after the clock buffers were rebuilt with more swing to spare, and the term fell to 0.40 degrees over 30 mismatch samples (note "qmon: reading scale and clock path mismatch over the mismatch run").
