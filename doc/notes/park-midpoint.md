# Park divider midpoint

The first divider settled at 0.892 V instead of 0.900 V (tt). The pfet that switches the top leg (W = 40) had about 35 ohm more on-resistance than the nfet in the bottom leg, and that unbalanced the 2 kohm halves. The pfet was widened to W = 80 (nf = 8), and the divider now settles at 0.903 V.
