cadquadclock supply current by block, free-running at the lock band

.include $ROOT/spice/qvco.spice
.include $ROOT/spice/divider.spice

.param band={vdd < 1.75 ? 2 : vdd > 1.85 ? 6 : 4}
.param lcoil=2n qcoil=10 fcoil=4g ccoil=30f

* one supply for each group, so each current is read alone
vbias vdd_bias 0 {vdd}
vref vdd_ref 0 {vdd}
vpump vdd_pump 0 {vdd}
vqvco vdd_qvco 0 {vdd}
vdiv vdd_div 0 {vdd}
vbuf vdd_buf 0 {vdd}
vlogic vdd_logic 0 {vdd}

* reference, 100 ps edges through 50 ohm and 1 pF
vrefsrc refsrc 0 pulse(0 {vdd} 2n 100p 100p 3.9n 8n)
rrefsrc refsrc refpad 50
crefpad refpad 0 1p

* logic levels through a gate's output resistance: band, park open, pump on
vband0 band0_drive 0 {vdd*(band-2*floor(band/2))}
vband1 band1_drive 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2_drive 0 {vdd*floor(band/4)}
rband0 band0_drive band0 2k
rband1 band1_drive band1 2k
rband2 band2_drive band2 2k
rpark 0 park 2k
rcpen vdd_logic cp_en 2k

* coils, Q coil 0.2 % above the I coil
lcoil_i li_p coil_i {lcoil}
rcoil_i coil_i li_n {6.2832*fcoil*lcoil/qcoil}
ccoil_ip li_p 0 {ccoil}
ccoil_in li_n 0 {ccoil}
lcoil_q lq_p coil_q {1.002*lcoil}
rcoil_q coil_q lq_n {6.2832*fcoil*1.002*lcoil/qcoil}
ccoil_qp lq_p 0 {ccoil}
ccoil_qn lq_n 0 {ccoil}

* the analog top's instances, split by supply
xbias vdd_bias 0 vbn vbp bias_cgm
xrefbuf vdd_ref 0 refpad ref_buf refbuf
xpfd vdd_ref 0 ref_buf fb up upb dn dnb pfd_tspc
xpump vdd_pump 0 up upb dn dnb cp_en vbn vbp vcp pump
xfilter 0 vcp vc1 vctrl filter
xpark vdd_pump 0 park vctrl vc1 park
xqvco vdd_qvco 0 li_p li_n lq_p lq_n vctrl band0 band1 band2 vbn vbp qvco
xdivider vdd_div 0 li_p li_n lq_p lq_n fb clk_logic vbn divider
xbuf_i vdd_buf 0 li_p li_n ck_i vbn clkbuf
xbuf_ib vdd_buf 0 li_n li_p ck_ib vbn clkbuf
xbuf_q vdd_buf 0 lq_p lq_n ck_q vbn clkbuf
xbuf_qb vdd_buf 0 lq_n lq_p ck_qb vbn clkbuf

* loads
cck_i ck_i 0 120f
cck_ib ck_ib 0 120f
cck_q ck_q 0 120f
cck_qb ck_qb 0 120f
cclk_logic clk_logic 0 20f

* the filter is held near the lock point for the short run
* started as the loop decks start, I tank kicked and Q at rest
.ic v(vctrl)=0.95 v(vc1)=0.95 v(vcp)=0.95
.ic v(li_p)=1.025 v(li_n)=0.975 v(lq_p)=1.0 v(lq_n)=1.0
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
tran 5p 40n 0 5p
* average over four reference cycles after the tanks have settled
meas tran i_bias avg i(vbias) from=8n to=40n
meas tran i_ref avg i(vref) from=8n to=40n
meas tran i_pump avg i(vpump) from=8n to=40n
meas tran i_qvco avg i(vqvco) from=8n to=40n
meas tran i_div avg i(vdiv) from=8n to=40n
meas tran i_buf avg i(vbuf) from=8n to=40n
let p_bias = -1e3*i_bias*v(vdd_bias)[0]
let p_ref = -1e3*i_ref*v(vdd_bias)[0]
let p_pump = -1e3*i_pump*v(vdd_bias)[0]
let p_qvco = -1e3*i_qvco*v(vdd_bias)[0]
let p_div = -1e3*i_div*v(vdd_bias)[0]
let p_buf = -1e3*i_buf*v(vdd_bias)[0]
let p_total = p_bias + p_ref + p_pump + p_qvco + p_div + p_buf
print p_bias p_ref p_pump p_qvco p_div p_buf p_total
.endc
.end
