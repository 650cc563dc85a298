cml2cmos behind div_inbuf and div2_cml, loaded by tspc_div16
.include tt.spice
.include ../../build/netlist/div_inbuf.spice
.include ../../build/netlist/div2_cml.spice
.include ../../build/netlist/bias_cgm.spice
.include ../../build/netlist/cml2cmos.spice
.include ../../build/netlist/tspc_div16.spice
.option method=trap

.param fin=4.4g
.param rtank=250 ltank=1n
.param ctank={1/(39.4784176*fin*fin*ltank) - 6f}
.param idrive={0.2/rtank}

* cml2cmos has its own supply so its current is read alone
vdd vdd 0 {vdd}
vconv vdd_conv 0 {vdd}
vcm cm 0 {vdd/2}
xbias vdd 0 vbn vbp bias_cgm

* tank, 0.2 V a side
itank_p cm tank_p sin(0 {idrive} {fin} 0 0 0)
itank_n cm tank_n sin(0 {idrive} {fin} 0 0 180)
rtank_p tank_p cm {rtank}
rtank_n tank_n cm {rtank}
ltank_p tank_p cm {ltank}
ltank_n tank_n cm {ltank}
ctank_p tank_p cm {ctank}
ctank_n tank_n cm {ctank}

xbuf vdd 0 tank_p tank_n ck_p ck_n vbn div_inbuf
xhalf vdd 0 ck_p ck_n half_p half_n vbn div2_cml
xconv vdd_conv 0 half_p half_n half vbn cml2cmos
xdiv vdd 0 half div16 tspc_div16

* start the halver off balance, a noiseless run would hold its balanced state
.ic v(half_p)={vdd-0.2} v(half_n)={vdd-0.3}

.control
set num_threads=1
tran 1p 12n 0 1p
meas tran rise_first when v(half)=0.9 rise=10
meas tran fall_first when v(half)=0.9 fall=10
meas tran rise_last when v(half)=0.9 rise=26
let period = (rise_last - rise_first) / 16
meas tran conv_charge integ i(vconv) from=rise_first to=rise_last
let duty = ((fall_first - rise_first) / period) - floor((fall_first - rise_first) / period)
let current = -conv_charge / (rise_last - rise_first)
print period duty current
.endc
.end
