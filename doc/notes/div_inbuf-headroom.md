# div_inbuf input pair headroom

The first buffer took the tank nodes straight onto the gates of its nfet pair. At tt the pair's threshold was about 0.74 V (nfet_01v8 at L=0.15 and 3 µm), so with the tank common mode at 0.9 V the pair needed 0.84 V of gate drive and left the tail node at 0.06 V. The tail mirror sat deep in triode and passed 0.18 mA of its 0.4 mA, and the divide-by-two behind it did not toggle.

The tank common mode is fixed at vdd/2 and falls to 0.855 V at ss, so a wider or low-threshold pair would only have moved the problem. The inputs are now AC coupled through 32 fF MIM capacitors, and the gates are biased at about 1.2 V from a res_high_po divider through 20 kΩ. The tail node now stays near 0.33 V at the zero crossings. The series coupling capacitor also lowers the capacitance that the tank sees, to about 5.8 fF a side.
