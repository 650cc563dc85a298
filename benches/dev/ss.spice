.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
* slow corner for block benches run outside sign-off
* the .lib call stays on the first line because ngspice ignores it after any other line of an included file
* the kit pairs its passive corners with typical transistors only, so the high
* resistor and capacitor parameters are loaded over its ss section
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.temp 125
.param vdd=1.71
