# Logic bench: a logic library that fails to load

Three runs of the first full bench ended with the loop running and the logic silent: park, band and lock never moved, and the cases failed as wrong choices. The logic library had been rebuilt while the bench ran, and d_cosim could not open it. ngspice printed "Cannot open shared library" and "d_cosim failed to load simulation binary", then ran the transient to the end and exited with 0.

The bench now copies the library into its run folder once and loads that copy in every run, and it reads each run's log and fails the run on any line that holds "error", "failed" or "cannot open". A d_source file that ngspice cannot read is caught the same way.
