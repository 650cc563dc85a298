cadquadclock loop with every block but the QVCO on transistors, QVCO behavioural
.include tt.spice
.include ../../build/netlist/bias_cgm.spice
.include ../../build/netlist/refbuf.spice
.include ../../build/netlist/pfd_tspc.spice
.include ../../build/netlist/pump.spice
.include ../../build/netlist/filter.spice
.include ../../build/netlist/park.spice
.include ../../build/netlist/div_inbuf.spice
.include ../../build/netlist/div2_cml.spice
.include ../../build/netlist/cml2cmos.spice
.include ../../build/netlist/tspc_div16.spice
.include ../../build/netlist/tspc_div2.spice
.include ../../build/netlist/clkbuf.spice
.include ../../spice/divider.spice
.option method=trap

.param fref=125e6 ndiv=32 fvco={fref*ndiv}
.param kvco=280e6 vcentre=1.07 cvaractor=0.6p
.param tref=12n
.param tank_level=1.13 tank_swing=0.3 rtank=100

vdd vdd 0 {vdd}

* reference, 50 ohm and 1 pF of pad and wire
vrefsrc refsrc 0 pulse(0 {vdd} {tref} 100p 100p 3.9n 8n)
rrefsrc refsrc refpad 50
crefpad refpad 0 1p
xrefbuf vdd 0 refpad ref_buf refbuf
cref_buf ref_buf 0 10f

* bias, detector, pump, filter and park
xbias vdd 0 vbn vbp bias_cgm
xpfd vdd 0 ref_buf fb up upb dn dnb pfd_tspc
xpump vdd 0 up upb dn dnb cp_en vbn vbp vcp pump
xfilter 0 vcp vc1 vctrl filter
xpark vdd 0 park vctrl vc1 park

* park off, pump on, each through a gate's output resistance
vpark park_drive 0 0
vcpen cp_en_drive 0 {vdd}
rpark park_drive park 2k
rcpen cp_en_drive cp_en 2k

* qvco stand-in, band 4 at tt: excess phase in cycles, 1 V a cycle
cvaractor vctrl 0 {cvaractor}
bvco 0 excess i={1p*kvco*(v(vctrl) - vcentre)}
cvco excess 0 1p

* tank sines, q lagging i by 90 deg
* the buffers and the divider load each side through its series resistor, which leaves about 0.28 V of swing
bi_p tank_ip 0 v={tank_level + tank_swing*sin(2*pi*(fvco*time + v(excess)))}
bi_n tank_in 0 v={tank_level - tank_swing*sin(2*pi*(fvco*time + v(excess)))}
bq_p tank_qp 0 v={tank_level - tank_swing*cos(2*pi*(fvco*time + v(excess)))}
bq_n tank_qn 0 v={tank_level + tank_swing*cos(2*pi*(fvco*time + v(excess)))}
rtank_ip tank_ip li_p {rtank}
rtank_in tank_in li_n {rtank}
rtank_qp tank_qp lq_p {rtank}
rtank_qn tank_qn lq_n {rtank}

* divider
xdivider vdd 0 li_p li_n lq_p lq_n fb clk_logic vbn divider
cclk_logic clk_logic 0 20f

* output buffers, inputs swapped for the complements
xbuf_i vdd 0 li_p li_n ck_i vbn clkbuf
xbuf_ib vdd 0 li_n li_p ck_ib vbn clkbuf
xbuf_q vdd 0 lq_p lq_n ck_q vbn clkbuf
xbuf_qb vdd 0 lq_n lq_p ck_qb vbn clkbuf
cck_i ck_i 0 120f
cck_ib ck_ib 0 120f
cck_q ck_q 0 120f
cck_qb ck_qb 0 120f

* preset filter, dump node, halver latch and detector reset state
.ic v(vcp)=1.07 v(vc1)=1.07 v(vctrl)=1.07 v(xpump.dump)=1.07 v(excess)=0
.ic v(xdivider.xhalf.mp)=1.7 v(xdivider.xhalf.mn)=1.3
.ic v(up)=0 v(upb)=1.8 v(xpfd.up_n)=1.8 v(xpfd.hold_up)=1.8
.ic v(dn)=0 v(dnb)=1.8 v(xpfd.dn_n)=1.8 v(xpfd.hold_dn)=1.8
.ic v(xpfd.reset_raw)=0 v(xpfd.reset)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* first edges, with the reference after the first feedback edge
save v(ref_buf) v(fb) v(vctrl)
tran 5p 14n 0 5p
if abs(v(vctrl)[0] - 1.07) > 1m
  echo "error: the operating point dropped the preset"
  quit 1
end
meas tran tfirst when v(fb)=0.9 rise=1
meas tran tbuffer when v(ref_buf)=0.9 rise=1
let tstart = tfirst - 700p - (tbuffer - 12n)

* an early first feedback edge leaves no room for the reference ahead of it, so the second is taken
if tstart < 500p
  meas tran tsecond when v(fb)=0.9 rise=2
  let tstart = tsecond - 700p - (tbuffer - 12n)
end

* reference placed for the phase error at the detector
alterparam tref = $&tstart
reset
save v(ref_buf) v(fb) v(vctrl) v(vc1) v(li_p) v(li_n)
tran 5p 1.2u 0 5p
if abs(v(vctrl)[0] - 1.07) > 1m
  echo "error: the operating point dropped the preset"
  quit 1
end
wrdata loop_stage_divider.txt v(ref_buf) v(fb) v(vctrl) v(vc1) v(li_p) v(li_n)
.endc
.end
