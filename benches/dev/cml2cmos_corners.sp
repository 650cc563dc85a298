cml2cmos behind the extracted div_inbuf and div2_cml, loaded by tspc_div16
* corner.spice is the corner header of a signoff run deck (its lines up to .param vdd) and
* cells.spice the cells.spice of a signoff run folder, both copied beside this deck
.include corner.spice
.include cells.spice
.option method=trap

.param fin=4.0g
.param rtank=250 ltank=1n
.param ctank={1/(39.4784176*fin*fin*ltank) - 6f}
.param idrive={0.2/rtank}
.csparam fin={fin}
.csparam vdd={vdd}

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
let tstart = 4n
let tstop = tstart + 32 / fin
let tend = tstop + 2 / fin
let vmid = vdd / 2
tran 1p $&tend 0 1p

* sixteen output periods from the first rising edge in the window
meas tran rise_first when v(half)=$&vmid rise=1 from=$&tstart
meas tran rise_last when v(half)=$&vmid rise=17 from=$&tstart
let period = (rise_last - rise_first) / 16
let high = v(half) gt vmid
meas tran high_time integ high from=$&rise_first to=$&rise_last
meas tran conv_charge integ i(vconv) from=$&rise_first to=$&rise_last
let duty = high_time / (rise_last - rise_first)
let current = -conv_charge / (rise_last - rise_first)
let cycles = period * fin

* rail to rail at out, and the first tspc_div16 stage divides it by two
meas tran out_min min v(half) from=$&tstart to=$&tstop
meas tran out_max max v(half) from=$&tstart to=$&tstop
meas tran stage_first when v(xdiv.q1)=$&vmid rise=1 from=$&tstart
meas tran stage_last when v(xdiv.q1)=$&vmid rise=5 from=$&tstart
let stage_cycles = (stage_last - stage_first) / 4 * fin

meas tran half_min min v(half_p) from=$&tstart to=$&tstop
meas tran half_max max v(half_p) from=$&tstart to=$&tstop
let half_swing = half_max - half_min
meas tran ga_min min v(xconv.ga) from=$&tstart to=$&tstop
meas tran ga_max max v(xconv.ga) from=$&tstart to=$&tstop
let ga_swing = ga_max - ga_min

* slopes in V/ps, the self-biased inverter trips near the mean of its gate
meas tran ga_mid avg v(xconv.ga) from=$&tstart to=$&tstop
let ga_deriv = deriv(v(xconv.ga))
meas tran ga_rise find ga_deriv when v(xconv.ga)=$&ga_mid rise=4 from=$&tstart
meas tran ga_fall find ga_deriv when v(xconv.ga)=$&ga_mid fall=4 from=$&tstart
let rise_slope = ga_rise / 1e12
let fall_slope = -ga_fall / 1e12

print fin cycles stage_cycles duty current out_min out_max half_swing ga_swing rise_slope fall_slope
.endc
.end
