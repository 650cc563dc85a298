.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* typical corner for block benches run outside sign-off
* ngspice skips this .lib call unless it is the first line and the deck includes this file directly
.temp 27
.param vdd=1.8
