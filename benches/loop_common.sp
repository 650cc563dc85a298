* whole IP on transistors with its bench loads, shared by the loop decks

.include $ROOT/spice/qvco.spice
.include $ROOT/spice/divider.spice
.include $ROOT/benches/qmon_loads.sp
.include $ROOT/spice/analog_top.spice

* band, logic levels and filter preset, all set again by the control block
.param band=0 park_on=0 pump_on=1 vpreset={vdd/2} trelease=1p
.param lcoil=2n qcoil=10 fcoil=4g ccoil=30f

vdd vdd 0 {vdd}

* reference: 125 MHz, 100 ps edges, 50 ohm and 1 pF of pad and wire
vrefsrc refsrc 0 pulse(0 {vdd} {tref} 100p 100p 3.9n 8n)
rrefsrc refsrc refpad 50
crefpad refpad 0 1p

* logic outputs at manual-mode levels, each through a gate's output resistance
vband0 band0_drive 0 {vdd*(band-2*floor(band/2))}
vband1 band1_drive 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2_drive 0 {vdd*floor(band/4)}
vpark park_drive 0 {vdd*park_on}
vcpen cp_en_drive 0 {vdd*pump_on}
vqmon qmon_drive 0 0
rband0 band0_drive band0 2k
rband1 band1_drive band1 2k
rband2 band2_drive band2 2k
rpark park_drive park 2k
rcpen cp_en_drive cp_en 2k
rqmon_en qmon_drive qmon_en 2k
rqmon_chop qmon_drive qmon_chop 2k
rqmon_exchange qmon_drive qmon_exchange 2k
rqmon_code0 qmon_drive qmon_code0 2k
rqmon_code1 qmon_drive qmon_code1 2k
rqmon_code2 qmon_drive qmon_code2 2k
rqmon_code3 qmon_drive qmon_code3 2k
rqmon_code4 qmon_drive qmon_code4 2k
rqmon_strobe qmon_drive qmon_strobe 2k

* coils: pi models, Q coil 0.2 % above the I coil
lcoil_i li_p coil_i {lcoil}
rcoil_i coil_i li_n {6.2832*fcoil*lcoil/qcoil}
ccoil_ip li_p 0 {ccoil}
ccoil_in li_n 0 {ccoil}
lcoil_q lq_p coil_q {1.002*lcoil}
rcoil_q coil_q lq_n {6.2832*fcoil*1.002*lcoil/qcoil}
ccoil_qp lq_p 0 {ccoil}
ccoil_qn lq_n 0 {ccoil}

* clock distribution and logic loads
cck_i ck_i 0 120f
cck_ib ck_ib 0 120f
cck_q ck_q 0 120f
cck_qb ck_qb 0 120f
cclk_logic clk_logic 0 20f
cref_buf ref_buf 0 10f

xip vdd 0 refpad ck_i ck_ib ck_q ck_qb li_p li_n lq_p lq_n band0 band1 band2 park cp_en
+ qmon_en qmon_chop qmon_exchange qmon_code0 qmon_code1 qmon_code2 qmon_code3 qmon_code4 qmon_strobe
+ clk_logic ref_buf qmon_out cadquadclock_analog

* filter preset
* ngspice drops an .ic that holds an expression, so a bench source sets the filter
* and pump dump nodes through switches that open trelease after the operating point.
* Open, each switch is 1 Tohm, which leaks 1 pA into nodes that the 400 uA pump drives.
* vpreset until tpreset_step, then vpreset_after; the band search steps it once
.param tpreset_step=1 vpreset_after={vdd/2}
vpreset preset 0 pwl(0 {vpreset} {tpreset_step} {vpreset} {tpreset_step+100p} {vpreset_after})
vrelease release 0 pwl(0 1 {trelease} 1 {trelease+1p} 0)
spreset_vcp xip.vcp preset release 0 preset_switch
spreset_vc1 xip.vc1 preset release 0 preset_switch
spreset_vctrl xip.vctrl preset release 0 preset_switch
spreset_dump xip.xpump.dump preset release 0 preset_switch
.model preset_switch sw vt=0.5 vh=0 ron=1 roff=1e12

* designed start: I tank kicked, Q at rest, halver latch set, detector and tspc outputs reset
* Without the detector, tspc and dump states the operating point fails to converge, and ngspice
* then falls back to a transient operating point that drops every .ic, so the decks check
* that the preset took.
.ic v(li_p)=1.025 v(li_n)=0.975 v(lq_p)=1.0 v(lq_n)=1.0
.ic v(xip.xdivider.xhalf.mp)=1.7 v(xip.xdivider.xhalf.mn)=1.3
.ic v(xip.up)=0 v(xip.upb)=1.8 v(xip.xpfd.up_n)=1.8 v(xip.xpfd.hold_up)=1.8
.ic v(xip.dn)=0 v(xip.dnb)=1.8 v(xip.xpfd.dn_n)=1.8 v(xip.xpfd.hold_dn)=1.8
.ic v(xip.xpfd.reset_raw)=0 v(xip.xpfd.reset)=0
* each tspc flip-flop is set to q low, first stage low, second stage high, which holds with
* its clock at either level, so no feedback edge comes before the tank has run
.ic v(xip.xdivider.xdiv16.q1)=0 v(xip.xdivider.xdiv16.n11)=0 v(xip.xdivider.xdiv16.n12)=1.8
.ic v(xip.xdivider.xdiv16.q2)=0 v(xip.xdivider.xdiv16.n21)=0 v(xip.xdivider.xdiv16.n22)=1.8
.ic v(xip.xdivider.xdiv16.q3)=0 v(xip.xdivider.xdiv16.n31)=0 v(xip.xdivider.xdiv16.n32)=1.8
.ic v(xip.xdivider.xdiv16.q4)=0 v(xip.xdivider.xdiv16.n41)=0 v(xip.xdivider.xdiv16.n42)=1.8
.ic v(xip.xdivider.xdiv2.q)=0 v(xip.xdivider.xdiv2.n11)=0 v(xip.xdivider.xdiv2.n12)=1.8
* the converter's weak latch is set, because with its two sides balanced the operating point
* sits on the latch's unstable point, and at ff gmin stepping failed there and the transient
* fallback dropped the tank kick
.ic v(xip.xdivider.xconv.ya)=0 v(xip.xdivider.xconv.yb)=1.8

.option method=trap
