.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* typical corner for block benches run outside sign-off
* the .lib call stays on the first line because ngspice ignores it after any other line of an included file
.temp 27
.param vdd=1.8
