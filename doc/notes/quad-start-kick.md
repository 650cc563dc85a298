# quad: start kick a thousand times too small

The first runs of bench `quad` drove each tank with a 15 uA pulse for 20 ps, which leaves 0.3 fC where 0.3 pC was meant. Both tanks then grew from about 1 mV differential. At ss the oscillation needed about 18 ns to reach full swing, and the clock buffers gave no edge before 12 ns, so a 14 ns run could not have settled.

The pulses are now 15 mA, so each tank starts within a cycle at about its full swing, with Q a quarter period behind I. The pair phases then settle to within 0.01 degrees of their final values by 9 ns at ss, 7 ns at tt and 5 ns at ff. The run that showed the fault was a 30 ns `signoff sim` of the bench at ss and ff.
