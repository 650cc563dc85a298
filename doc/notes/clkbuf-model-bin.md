# clkbuf: nfet_01v8 bin at W=6 nf=3

An nfet_01v8 with W=6, nf=3 and L=0.15 stops ngspice at the parameter check with "u0 at current temperature is not positive". The same 2 um fingers at W=8 nf=4 or W=12 nf=6 simulate normally, so the finger count was changed rather than the finger width.
