# div_inbuf dummy load on the Q tank

The Q copy of the buffer must present the same input capacitance to its tank as the I copy, which drives div2_cml. With the first buffer the input capacitance followed the output load through the Miller part of the pair's Cgd. An unloaded dummy read 7 % above the loaded buffer, and a copy of div2_cml with its tail off read 3.6 % above it. A 21 fF MIM load sized at tt matched within 0.2 % at tt, but came to −1.2 % at ss and +1.0 % at ff, because MIM and gate capacitance do not move together over the corners.

The fix reduces the sensitivity rather than the load error. M4 and M5 are half-width devices with the gate on one input and drain and source on the opposite output, so they cancel the Miller current of M1 and M2. A change of output load from 0 to 32 fF now moves the input capacitance by about 0.5 %. The dummy keeps the 21 fF MIM load on each output (placed in the divider netlist), and I and Q then agree within 0.04 % at tt, ss and ff.

The clock pairs of div2_cml were later halved (div2_cml self-oscillation), so the 21 fF load now stands above the real one. I and Q still agree within 0.3 % at tt, ss and ff, from 0.2 to 0.45 V a side.
