# qmon_cmp: latch load on the StrongARM outputs

The first comparator drove its set-reset latch of NAND gates straight from the StrongARM outputs. It never changed its decision in the comparator testbench at tt, even with 34 mV at the input. At the strobe, the outp node fell first although its source node was the slower of the two.

The latch gate on each StrongARM output sees either 0 V or 1.8 V on its drain, depending on the last decision. The nfet whose drain and source both sit at ground has its channel formed, and added about 1 fF to outn alone, some 20 % of the node. The comparator therefore repeated its last decision.

Each StrongARM output now drives one minimum inverter, and the latch is a pair of NOR gates behind them, cleared by en. Both inverters sit at the same state during every reset, so the load no longer depends on the decision. The testbench then gave an offset of 66 µV at tt with a decision time of 0.49 to 0.67 ns for one step of overdrive.
