# Model: divider delay and whole VCO cycles

A delay measured from the tank to the feedback edge is only known modulo one VCO period (250 ps), and a sum of stage delays on the divider's inner nodes is not safe either. At tt the CML-to-CMOS stage takes about 240 ps against 250 ps between its input crossings, so at a slower corner the latest crossing rule would pick the wrong input edge. A TSPC chain timed from a slow clock behind 1 kohm read 419 ps, which the sharper on-chip clock does not see.

The fit therefore drives two copies of the divider from tanks at 4.000 GHz and 3.68 GHz. The residue at 4.000 GHz gives the delay modulo 250 ps, and of the candidates one period apart, the one whose residue at 3.68 GHz lies nearest the measured one is kept. At tt the residues were 158 ps and 106 ps, which gives 658 ps after the rising tank crossing that the model counts. The runner-up fitted within 3 ps of the winner, because the delay itself moves by a few ps between the two frequencies. A wrong choice changes the loop delay by 250 ps, which moves the phase margin by about 0.2 degrees at a 2 MHz crossover.
