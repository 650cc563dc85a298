clkbuf testbench: tank-driven clock buffer into 120 fF and the monitor's load
.include tt.spice
.include ../../build/netlist/bias_cgm.spice
.include ../../build/netlist/clkbuf.spice
.option method=trap
.option reltol=1e-4

* tank common mode and swing a side as bench quad gives them at each corner:
* tt 1.025 and 0.32, ss 0.93 and 0.25, ff 1.15 and 0.36, ss_cold 0.875 and 0.25,
* ff_hot_low 0.93 and 0.44, ff_rc_high 1.21 and 0.135, ss_rc_low 0.85 and 0.46 (V)
.param amp=0.32 vcm=1.025 freq=4e9
.param rtank=250 ltank=1n ctank='1/((2*3.14159265*freq)**2*ltank)'
.param cload=130f
.csparam fclock={freq}

vsup vdd 0 {vdd}
vbuf vddb 0 {vdd}
xbias vdd 0 vbn vbp bias_cgm

* tank nodes, Norton drive into R || L || C a side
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

* 120 fF of distribution and the swap cells of the monitor
xdut vddb 0 inp inn out vbn clkbuf
cl out 0 {cload}

.tran 0.5p 6n 0 1p

.control
set num_threads=1
run
let period = 1/fclock
let t0 = 4n
let vd = v(inp) - v(inn)
let tend = t0 + 6*period
meas tran vs avg v(vddb) from=$&t0 to=$&tend
let vmid = vs/2
let v20 = 0.2*vs
let v80 = 0.8*vs
meas tran ibuf avg i(vbuf) from=$&t0 to=$&tend
let cur = -1000*ibuf
meas tran omax max v(out) from=$&t0 to=$&tend
meas tran omin min v(out) from=$&t0 to=$&tend
let swing = 100*(omax - omin)/vs

* delay from the tank crossing, edges and duty, over four cycles
let k = 1
let dr = 0
let df = 0
let tr = 0
let tf = 0
let high = 0
while k le 4
  meas tran tin when vd=0 rise=$&k td=$&t0
  meas tran tout when v(out)=$&vmid rise=1 td=$&tin
  meas tran toutf when v(out)=$&vmid fall=1 td=$&tout
  meas tran tinf when vd=0 fall=1 td=$&tin
  meas tran tr20 when v(out)=$&v20 rise=1 td=$&tin
  meas tran tr80 when v(out)=$&v80 rise=1 td=$&tr20
  meas tran tf80 when v(out)=$&v80 fall=1 td=$&tout
  meas tran tf20 when v(out)=$&v20 fall=1 td=$&tf80
  let dr = dr + tout - tin
  let df = df + toutf - tinf
  let tr = tr + tr80 - tr20
  let tf = tf + tf20 - tf80
  let high = high + toutf - tout
  let k = k + 1
end
let n = k - 1
let delay_rise = 1e12*dr/n
let delay_fall = 1e12*df/n
let edge_rise = 1e12*tr/n
let edge_fall = 1e12*tf/n
let duty = 100*high/n/period

* input capacitance, projection of the pin current on dv/dt
let dvp = deriv(v(inp))
let dvn = deriv(v(inn))
let qp = -i(vsensep)*dvp
let qn = -i(vsensen)*dvn
let sp = dvp*dvp
let sn = dvn*dvn
meas tran qpi integ qp from=$&t0 to=$&tend
meas tran qni integ qn from=$&t0 to=$&tend
meas tran spi integ sp from=$&t0 to=$&tend
meas tran sni integ sn from=$&t0 to=$&tend
let cinp = -1e15*qpi/spi
let cinn = -1e15*qni/sni

echo "result swing_pct" $&swing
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
