# qvco: data file names from a foreach variable

The first version of the bench wrote each ramp with `wrdata ramp_b$code.dat`. ngspice read `$code.dat` as the name of a variable, failed with "code.dat: no such variable" and wrote every band into one file called `ramp_b`. The deck now builds the name first with `set out = ramp_b{$code}.dat`, where the braces end the variable name, and passes `$out` to wrdata.
