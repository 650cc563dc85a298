qvco tuning, swing and quadrature at one band and control voltage, real tank loads

* corner: swap the section and parameter files for ss (res and cap high, 1.71 V, 125 C) or ff (low, 1.89 V, -40 C)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.temp 27
.param vdd=1.8

.include ../../build/netlist/bias_cgm.spice
.include ../../build/netlist/qvco_core.spice
.include ../../build/netlist/div_inbuf.spice
.include ../../build/netlist/div2_cml.spice
.include ../../build/netlist/cml2cmos.spice
.include ../../build/netlist/tspc_div16.spice
.include ../../build/netlist/tspc_div2.spice
.include ../../build/netlist/clkbuf.spice
.include ../../spice/qvco.spice
.include ../../spice/divider.spice
.option method=trap
.param vctrl={vdd/2} band=4 lcoil=2n qcoil=10 fcoil=4g ccoil=30f

* supplies and bias, the qvco on its own source for its current
vdd vdd 0 {vdd}
vddq vddq 0 {vdd}
xbias vdd 0 vbn vbp bias_cgm

* controls
vc vctrl 0 {vctrl}
vb0 band0 0 {vdd*(band-2*floor(band/2))}
vb1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 band2 0 {vdd*floor(band/4)}

xvco vddq 0 li_p li_n lq_p lq_n vctrl band0 band1 band2 vbn vbp qvco

* coils, pi models, q coil 0.2 % above the i coil
lcoil_i li_p coil_i {lcoil}
rcoil_i coil_i li_n {6.2832*fcoil*lcoil/qcoil}
ccoil_ip li_p 0 {ccoil}
ccoil_in li_n 0 {ccoil}
lcoil_q lq_p coil_q {1.002*lcoil}
rcoil_q coil_q lq_n {6.2832*fcoil*1.002*lcoil/qcoil}
ccoil_qp lq_p 0 {ccoil}
ccoil_qn lq_n 0 {ccoil}

* tank loads: divider with its dummy buffer on q, two clock buffers a tank
xdiv vdd 0 li_p li_n lq_p lq_n fb clk_logic vbn divider
xck_i vdd 0 li_p li_n ck_i vbn clkbuf
xck_ib vdd 0 li_n li_p ck_ib vbn clkbuf
xck_q vdd 0 lq_p lq_n ck_q vbn clkbuf
xck_qb vdd 0 lq_n lq_p ck_qb vbn clkbuf
cck_i ck_i 0 120f
cck_ib ck_ib 0 120f
cck_q ck_q 0 120f
cck_qb ck_qb 0 120f

.ic v(li_p)=1.025 v(li_n)=0.975 v(lq_p)=1.0 v(lq_n)=1.0

.control
set num_threads=1

* the varactor gate bias settles in about 20 ns after the tank level moves at start-up
tran 2p 30n 0 2p
let di = v(li_p) - v(li_n)
let dq = v(lq_p) - v(lq_n)

* frequency and i-q lag from late zero crossings
meas tran ta when di=0 rise=1 td=22n
meas tran tb when di=0 rise=29 td=22n
meas tran tq when dq=0 rise=1 td=22n
let freq = 28/(tb - ta)
let lag = 360*freq*(tq - ta)
let lag = lag + 360*(lag lt -180) - 360*(lag gt 180)

* coupling gate phase against the switching gate, both cores
let dsh_i = v(xvco.xi.shp) - v(xvco.xi.shn)
meas tran tsw_i when di=0 fall=1 td=22n
meas tran tsh_i when dsh_i=0 rise=1 from=tsw_i
let resid_i = 360*freq*(tsh_i - tsw_i)
let resid_i = resid_i - 360*(resid_i gt 180)
let dsh_q = v(xvco.xq.shp) - v(xvco.xq.shn)
meas tran tsw_q when dq=0 fall=1 td=22n
meas tran tsh_q when dsh_q=0 rise=1 from=tsw_q
let resid_q = 360*freq*(tsh_q - tsw_q)
let resid_q = resid_q - 360*(resid_q gt 180)
meas tran shmax max dsh_i from=22n to=30n

* swing, level and current
meas tran dimax max di from=22n to=30n
meas tran dqmax max dq from=22n to=30n
meas tran cm avg v(li_p) from=22n to=30n
meas tran isup avg i(vddq) from=22n to=30n
let gate_ratio = shmax/dimax
print freq lag resid_i resid_q gate_ratio dimax dqmax cm isup
.endc
.end
