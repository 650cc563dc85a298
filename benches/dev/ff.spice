.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
* fast corner for block benches run outside sign-off
* ngspice skips this .lib call unless it is the first line and the deck includes this file directly
* the kit pairs its passive corners with typical transistors only, so the low
* resistor and capacitor parameters are loaded over its ff section
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.temp -40
.param vdd=1.89
