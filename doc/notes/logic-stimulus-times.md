# Logic bench: stimulus file refused by d_source

The first stimulus file held a reference edge and a reg_clk edge that fall at the same time but were computed by different sums. They differed in the last bit, so they became two rows, and with seven significant digits both rows printed the same time. d_source refused the file, because its times must rise, and the run went on with every input held at its first value.

Times are now rounded to 1 fs before the events are merged into rows, and are written with sixteen digits. The log check of the note "logic bench: a logic library that fails to load" also fails such a run.
