# loop: operating point at ff lost in the tspc dividers

With the divider front end extracted, the first `.ci/run` timed out in benches `loop` (60 minutes) and `loop10` (30 minutes) at ff. Both logs stop at "Transient op started". The operating point failed dynamic gmin stepping, true gmin stepping and source stepping, and ngspice's transient operating point then ran for the rest of the time-out. At tt and ss it converged only through true gmin stepping.

The flip-flops of tspc_div16 and tspc_div2 hold their outputs on dynamic nodes. With the clock static, each output is held by two transistors that are both off, so the operating point has no unique solution there. A deck with the two dividers replaced by resistors converged by plain gmin stepping at ff, where raising gmin to 1 nS helped in some band codes and not in others.

The loop decks now set the outputs of the five tspc flip-flops low with an .ic, beside the detector and halver states. The operating point then converges directly at tt and ss, and by dynamic gmin stepping at ff in every band code tried (2, 4, 6 and 7, with park closed or the pump on). The decks find the first feedback edge in a free-running run before they set the reference phase, so the divider's starting count does not matter.
