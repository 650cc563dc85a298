clkbuf testbench: tank-driven CML-to-CMOS clock buffer into 120 fF
.include tt.spice
.include ../../build/netlist/clkbuf.spice
.option method=trap
.option reltol=1e-4

* amp=0.3 for a weak tank, ss.spice or ff.spice above for the other corners
.param amp=0.45 vcm=0.9 freq=4e9
.param rtank=250 ltank=1n ctank='1/((2*3.14159265*freq)**2*ltank)'
.param cload=120f

* supplies
vsup vdd 0 {vdd}
vbuf vddb 0 {vdd}

* vbn from a 20 uA unit mirror
ibias vdd vbn 20u
xmb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* tank nodes, Norton drive into R || L || C per side
vcm cm 0 {vcm}
idrvp 0 tankp sin(0 {amp/rtank} {freq} 0 0 0)
idrvn 0 tankn sin(0 {amp/rtank} {freq} 0 0 180)
rtp tankp cm {rtank}
ltp tankp cm {ltank}
ctp tankp 0 {ctank}
rtn tankn cm {rtank}
ltn tankn cm {ltank}
ctn tankn 0 {ctank}
vsensep tankp inp 0
vsensen tankn inn 0

xdut vddb 0 inp inn out vbn clkbuf
cl out 0 {cload}

.tran 0.5p 8n 0 1p

.control
set num_threads=1
run
let period = 250p
let t0 = 5n
let vd = v(inp) - v(inn)
let tend = t0 + 8*period
meas tran vs avg v(vddb) from=$&t0 to=$&tend
let vmid = vs/2
let v20 = 0.2*vs
let v80 = 0.8*vs
meas tran ibuf avg i(vbuf) from=$&t0 to=$&tend
let cur = -ibuf

let k = 1
let dr = 0
let df = 0
let tr = 0
let tf = 0
let high = 0
while k le 6
  meas tran tin when vd=0 rise=$&k td=$&t0
  meas tran tout when v(out)=$&vmid rise=1 td=$&tin
  meas tran tinf when vd=0 fall=1 td=$&tout
  meas tran toutf when v(out)=$&vmid fall=1 td=$&tinf
  meas tran tr20 when v(out)=$&v20 rise=1 td=$&tin
  meas tran tr80 when v(out)=$&v80 rise=1 td=$&tr20
  meas tran tf80 when v(out)=$&v80 fall=1 td=$&tinf
  meas tran tf20 when v(out)=$&v20 fall=1 td=$&tf80
  let dr = dr + tout - tin
  let df = df + toutf - tinf
  let tr = tr + tr80 - tr20
  let tf = tf + tf20 - tf80
  let high = high + toutf - tout
  let k = k + 1
end
let n = k - 1
let delay_rise = dr/n
let delay_fall = df/n
let edge_rise = tr/n
let edge_fall = tf/n
let duty = 100*high/n/period

* input capacitance, projection of the pin current on dv/dt
let dvp = deriv(v(inp))
let dvn = deriv(v(inn))
let qp = -i(vsensep)*dvp
let qn = -i(vsensen)*dvn
let sp = dvp*dvp
let sn = dvn*dvn
let gp = -i(vsensep)*v(inp)
meas tran qpi integ qp from=$&t0 to=$&tend
meas tran qni integ qn from=$&t0 to=$&tend
meas tran spi integ sp from=$&t0 to=$&tend
meas tran sni integ sn from=$&t0 to=$&tend
let cinp = -qpi/spi
let cinn = -qni/sni
meas tran vpp pp vd from=$&t0 to=$&tend
meas tran vicm avg v(inp) from=$&t0 to=$&tend

echo "result vdd" $&vs
echo "result amp_diff_pp" $&vpp
echo "result delay_rise_ps" $&delay_rise
echo "result delay_fall_ps" $&delay_fall
echo "result edge_rise_ps" $&edge_rise
echo "result edge_fall_ps" $&edge_fall
echo "result duty_pct" $&duty
echo "result current_mA" $&cur
echo "result cin_inp_fF" $&cinp
echo "result cin_inn_fF" $&cinn
.endc
.end
