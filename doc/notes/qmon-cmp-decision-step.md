# qmon_cmp: decisions lost to the time step

With the clocks stopped while the hold is closed, the monitor bench first let ngspice take steps of up to 200 ps. At tt and skew +10° the codes then disagreed with the held levels: the first decision of the third conversion came out high for an input of -35 mV against a threshold of 0 mV. The comparator's regeneration takes a few tens of ps, and the run had crossed it in two steps of about 100 ps (trtol at its usual 7 after the d_cosim instance, see the note on the bench run time). The same strobe resolved with steps of about 40 ps gave the right decision.

The bench now puts a source on a node of its own whose piecewise-linear corners fall every 10 ps for 0.5 ns after each strobe edge, so every decision is integrated in steps of 10 ps or less, and the steps elsewhere stay long. With it the four codes at tt, ss and ff agree with the held filter level within the comparator's offset, which the chop cancels.
