qvco tuning, swing and quadrature at one band and control voltage
.include /work/main/benches/dev/tt.spice
.include /work/main/build/netlist/qvco_core.spice
.include /work/main/spice/qvco.spice
.option method=trap
.param vctrl=0.9 b0=0 b1=0 b2=1 lq=2.004n cload=65f

* supplies and bias
vdd vdd 0 {vdd}
vbias vddb 0 {vdd}
ibn vddb vbn 20u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibp vbp 0 20u
xbp vbp vbp vddb vddb sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* controls
vc vctrl 0 {vctrl}
vb0 band0 0 {b0*vdd}
vb1 band1 0 {b1*vdd}
vb2 band2 0 {b2*vdd}

xvco vdd 0 li_p li_n lq_p lq_n vctrl band0 band1 band2 vbn vbp qvco

* coils, pi model with q = 10 at 4 ghz
li li_p ri 2n
rli ri li_n 5.03
cli_p li_p 0 30f
cli_n li_n 0 30f
lqc lq_p rq {lq}
rlq rq lq_n 5.03
clq_p lq_p 0 30f
clq_n lq_n 0 30f

* div_inbuf 15f and two clkbuf inputs 25f each, per tank node
cdi_p li_p 0 {cload}
cdi_n li_n 0 {cload}
cdq_p lq_p 0 {cload}
cdq_n lq_n 0 {cload}

.ic v(li_p)=1.025 v(li_n)=0.975 v(lq_p)=1.0 v(lq_n)=1.0

.control
set num_threads=1
tran 2p 30n 0 2p

* frequency and i-q lag from late zero crossings
let di = v(li_p) - v(li_n)
let dq = v(lq_p) - v(lq_n)
meas tran ta when di=0 rise=1 td=20n
meas tran tb when di=0 rise=31 td=20n
meas tran tq when dq=0 rise=1 td=20n
let freq = 30/(tb - ta)
let lag = 360*freq*(tq - ta)
let lag = lag + 360*(lag lt -180) - 360*(lag gt 180)

* coupling gate phase against the switching gate, core i
let dsh = v(xvco.xi.shp) - v(xvco.xi.shn)
meas tran tsw when di=0 fall=1 td=20n
meas tran tsh when dsh=0 rise=1 from=tsw
let resid = 360*freq*(tsh - tsw)
let resid = resid - 360*(resid gt 180)
meas tran shmax max dsh from=20n to=30n

* swing, level and current
meas tran dimax max di from=20n to=30n
meas tran dqmax max dq from=20n to=30n
meas tran cm avg v(li_p) from=20n to=30n
meas tran isup avg i(vdd) from=20n to=30n
meas tran vtail avg v(xvco.xi.tail) from=20n to=30n
let ratio = shmax/dimax

* start-up, q within 10 % of its late swing
let settled = 0.9*dqmax
meas tran tup when dq=$&settled rise=1
print freq lag resid ratio
.endc
.end
