# Logic: partial trial windows

The band search took every trial window with at least 200 reference edges as valid. A window that the reference entered or left part-way counted between 200 and 255 edges and read as fast, so the search closed on the wrong band. With relock clear (its reset value) the chosen band was out of reach, cal_fail was set and the loop never locked. With relock set the loop recovered only after that failed search.

Two runs of bench `logic` on the RTL before the fix, with relock clear, show both cases:

| Run | Disturbance | Nearest band | Result before the fix |
|---|---|---|---|
| band_1_2_partial_start | reference starting 0.3 us into the first trial window, which counted 225 | 1 | band 5 chosen, cal_fail set, no lock |
| band_2_3_partial_pause | reference paused for 3 us, 1.8 us into the third trial window, which counted 228 | 2 | band 4 chosen, cal_fail set, no lock |

Settle intervals that count a running reference on both sides of a trial would catch a start or a stop at the window's edge, but not a pause that begins and ends inside the window. The sequencer therefore checks the window itself. It takes the count of each 16-cycle part of the window (eight parts), and accepts the trial only when the parts differ by at most 2 edges and the window counts at least 200. A running reference fills every part to within one edge, or two with a synchroniser sample on either side of an edge, so a gap that costs 3 edges or more in one part is caught. A rejected trial is repeated on the same band with the search state unchanged, and cal_fail is shown while the windows count fewer than 200 edges (cause bit 5 of register 0xD). The first settle interval now also starts a window, so that every interval is counted from its own start.

After the fix both runs choose the nearest band and lock: band 1 15.8 us after rst_n, and band 2 20.3 us after rst_n (8.5 us after the reference returned). In reference_loss_relock, where the window that straddles the reference's return used to count between 200 and 255, the loop now locks 12.7 us after the return instead of 20.5 us. The unit testbench adds a pause of 100 ns inside the first trial (short_pause_in_trial), which costs about 12 edges and left the RTL before the fix without lock.
