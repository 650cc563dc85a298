cml2cmos input capacitance seen by the halver outputs
.include tt.spice
.include ../../build/netlist/bias_cgm.spice
.include ../../build/netlist/cml2cmos.spice
.include ../../build/netlist/tspc_div16.spice

* halver output common mode, vdd less half its swing
.param incm={vdd-0.26}

vdd vdd 0 {vdd}
xbias vdd 0 vbn vbp bias_cgm

* differential drive, 0.5 V a side
vinp inp 0 dc {incm} ac 0.5 0
vinn inn 0 dc {incm} ac 0.5 180
xconv vdd 0 inp inn half vbn cml2cmos
xdiv vdd 0 half div16 tspc_div16

.control
set num_threads=1
op
print v(inp) v(xconv.ga) v(xconv.xa) v(vbn)
ac lin 3 1.8g 2.2g 0.2g
let cin = -imag(i(vinp)) / (2 * pi * frequency * 0.5)
print frequency cin
.endc
.end
