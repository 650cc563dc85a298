# loop: operating point at ff lost in the tspc dividers

With the divider front end extracted, the first `.ci/run` timed out in benches `loop` (60 minutes) and `loop10` (30 minutes) at ff. Both logs stop at "Transient op started". The operating point failed dynamic gmin stepping, true gmin stepping and source stepping, and ngspice's transient operating point then ran for the rest of the time-out. At tt and ss it converged only through true gmin stepping.

The flip-flops of tspc_div16 and tspc_div2 hold their outputs on dynamic nodes. With the clock static, each output is held by two transistors that are both off, so the operating point has no unique solution there. A deck with the two dividers replaced by resistors converged by plain gmin stepping at ff, where raising gmin to 1 nS helped in some band codes and not in others.

The loop decks now set each of the five tspc flip-flops with an .ic, beside the detector and halver states: the output low, the first stage low and the second stage high. That state holds with the clock at either level. The operating point then converges directly at tt and ss, and by dynamic gmin stepping at ff in band codes 4 and 7 with park closed, the two cases tried (a first version with the outputs alone set also converged at ff in band 2 and in band 6 with the pump on).

A first version set only the outputs low. With a flip-flop's clock high, its stages then disagreed with its output, which flipped at once, and fb rose 0.16 ns into the run, before the tank had run a cycle. Bench `loop10` counted that edge, and its first feedback cycle held 19 to 26 VCO cycles at the three corners (`signoff sim` at tt, ss and ff). With all three nodes of each flip-flop set, a 3 ns run at tt, ss and ff showed no feedback edge, while the first flip-flop counted the halved clock.
