.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
* slow corner for block benches run outside sign-off
* ngspice skips this .lib call unless it is the first line and the deck includes this file directly
* the kit pairs its passive corners with typical transistors only, so the high
* resistor and capacitor parameters are loaded over its ss section
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.temp 125
.param vdd=1.71
