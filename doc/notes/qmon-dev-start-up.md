# qmon: block testbenches outside sign-off

ngspice runs under signoff read a start-up file that sets ngbehavior=hsa, among other things, and the kit's resistors and capacitors are read differently without it. The same monitor bench deck at tt, run by hand without that file, gave a held filter level of 37.6 mV and a ladder step of 3.87 mV at skew +10°, against 33.3 mV and 3.74 mV under signoff. The block testbenches in benches/dev therefore need SPICE_USERINIT_DIR to point at a folder whose .spiceinit holds the lines that signoff writes (set num_threads=1, set ng_nomodcheck, set norefvalue, set numdgt=10, set ngbehavior=hsa). The filter candidates of the note on the two-section filter were run without it, so their figures are relative.
