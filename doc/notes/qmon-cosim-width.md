# qmon bench: sequencer outputs wider than 32 bits

The first wrapper of the monitor sequencer gave d_cosim one 38-bit output vector, with the skew register after the four codes. On the behavioural stand-in every code came back as 0 and qmon_en stayed low, while the record showed the enable on a skew bit and the strobe on another. The Verilator shim of d_cosim tests each output bit with a 32-bit shift (`1 << i`), so bits 32 to 37 repeat bits 0 to 5 and the order of the whole vector is lost.

The wrapper now drives 30 outputs: the monitor's controls, busy and the four codes. The skew register is left out, and the bench checks the bit order another way. Each code must equal the last trial code of its conversion, bit 0 aside. The run at +5 degrees on the stand-in then read codes 27, 17, 8 and 15 (+5.25 degrees).
