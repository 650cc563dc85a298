# qvco_core: multi-finger devices in a bad model bin

The first netlist stopped in the operating point with "u0 at current temperature is not positive" on the nfet_01v8 coupling device (W=6, nf=3). A sweep of single devices against one finger showed that the kit's L=0.15 models pick their bin from the total width when nf is above 1. With a total width between 4 and 7 um the current is off by a factor of 2 to 8 (W=6 nf=2 gives 0.13 of the expected current) or the bin fails outright. nfet_01v8_lvt has the same hole (W=6 nf=4).

Every multi-finger device in the cell now has a total width of 8 um or more, and each geometry used was checked against the single finger before it went in. Small devices stay at nf=1.
