cadquadclock quadrature error and supply step delay at the four clock buffer outputs, no trim

.include $ROOT/spice/qvco.spice
.include $ROOT/spice/divider.spice
.include $ROOT/benches/qmon_loads.sp

* the band that the search picks at each corner, keyed on the supply, with vctrl at vdd/2
.param band={vdd < 1.75 ? 2 : vdd > 1.85 ? 6 : 4}
.param vctrl_held={vdd/2}
.param lcoil=2n qcoil=10 fcoil=4g ccoil=30f

* supply up by 10 mV once the phases are read, for the delay change of each output
.param supply_step=10m supply_step_at=14n supply_step_edge=20p
vdd vdd 0 pwl(0 {vdd} {supply_step_at} {vdd} {supply_step_at+supply_step_edge} {vdd+supply_step})
vctl vctrl 0 {vctrl_held}

* band bits, each through a gate's output resistance
vband0 band0_drive 0 {vdd*(band-2*floor(band/2))}
vband1 band1_drive 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2_drive 0 {vdd*floor(band/4)}
rband0 band0_drive band0 2k
rband1 band1_drive band1 2k
rband2 band2_drive band2 2k

* both tanks kicked near full swing with 0.3 pC each, Q a quarter period after I, so Q lags from the start
iki li_n li_p pwl(0 0 100p 0 105p 15m 120p 15m 125p 0)
ikq lq_n lq_p pwl(0 0 160p 0 165p 15m 180p 15m 185p 0)

* coils as pi models, the Q coil 0.2 % above the I coil
lcoil_i li_p coil_i {lcoil}
rcoil_i coil_i li_n {6.2832*fcoil*lcoil/qcoil}
ccoil_ip li_p 0 {ccoil}
ccoil_in li_n 0 {ccoil}
lcoil_q lq_p coil_q {1.002*lcoil}
rcoil_q coil_q lq_n {6.2832*fcoil*1.002*lcoil/qcoil}
ccoil_qp lq_p 0 {ccoil}
ccoil_qn lq_n 0 {ccoil}

xbias vdd 0 vbn vbp bias_cgm
xqvco vdd 0 li_p li_n lq_p lq_n vctrl band0 band1 band2 vbn vbp qvco
xdivider vdd 0 li_p li_n lq_p lq_n fb clk_logic vbn divider

* output buffers, inputs swapped for the complements
xbuf_i vdd 0 li_p li_n ck_i vbn clkbuf
xbuf_ib vdd 0 li_n li_p ck_ib vbn clkbuf
xbuf_q vdd 0 lq_p lq_n ck_q vbn clkbuf
xbuf_qb vdd 0 lq_n lq_p ck_qb vbn clkbuf

* clock distribution and logic loads
cck_i ck_i 0 120f
cck_ib ck_ib 0 120f
cck_q ck_q 0 120f
cck_qb ck_qb 0 120f
cclk_logic clk_logic 0 20f

* monitor off, every control held low through a gate's output resistance
xqmon vdd 0 ck_i ck_ib ck_q ck_qb vbn vbp qmon_en qmon_chop qmon_exchange
+ qmon_code0 qmon_code1 qmon_code2 qmon_code3 qmon_code4 qmon_strobe qmon_out qmon
rqmon_en qmon_en 0 2k
rqmon_chop qmon_chop 0 2k
rqmon_exchange qmon_exchange 0 2k
rqmon_code0 qmon_code0 0 2k
rqmon_code1 qmon_code1 0 2k
rqmon_code2 qmon_code2 0 2k
rqmon_code3 qmon_code3 0 2k
rqmon_code4 qmon_code4 0 2k
rqmon_strobe qmon_strobe 0 2k

* halver latch set and every tspc flip-flop at q low, which holds with its clock at either level
.ic v(xdivider.xhalf.mp)=1.7 v(xdivider.xhalf.mn)=1.3
.ic v(xdivider.xdiv16.q1)=0 v(xdivider.xdiv16.n11)=0 v(xdivider.xdiv16.n12)=1.8
.ic v(xdivider.xdiv16.q2)=0 v(xdivider.xdiv16.n21)=0 v(xdivider.xdiv16.n22)=1.8
.ic v(xdivider.xdiv16.q3)=0 v(xdivider.xdiv16.n31)=0 v(xdivider.xdiv16.n32)=1.8
.ic v(xdivider.xdiv16.q4)=0 v(xdivider.xdiv16.n41)=0 v(xdivider.xdiv16.n42)=1.8
.ic v(xdivider.xdiv2.q)=0 v(xdivider.xdiv2.n11)=0 v(xdivider.xdiv2.n12)=1.8
* the converter's weak latch is set, because with its two sides balanced the operating point
* sits on the latch's unstable point and at ff, -40 C both gmin and source stepping failed there
.ic v(xdivider.xconv.ya)=0 v(xdivider.xconv.yb)=1.8

.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* one step limit for the whole run, 100 points a 250 ps cycle; at tt and ss the quadrature error,
* swing and delay matched those at 200 points within 0.001 deg, 0.03 % and 0.06 ps (note "quad: time step")
save v(ck_i) v(ck_ib) v(ck_q) v(ck_qb) v(li_p) v(li_n) v(lq_p) v(lq_n) v(vdd) v(band0) v(band1) v(band2)
tran 2.5p 16n 1n 2.5p

let code = v(band0)[0]/v(vdd)[0] + 2*v(band1)[0]/v(vdd)[0] + 4*v(band2)[0]/v(vdd)[0]
let band_code = floor(code + 0.5)
echo "band_code = $&band_code"

let di = v(li_p) - v(li_n)
let dq = v(lq_p) - v(lq_n)
let supply = v(vdd)
wrdata quad.dat ck_i ck_q ck_ib ck_qb di dq supply
.endc
.end
