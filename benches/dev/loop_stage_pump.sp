cadquadclock loop with transistor reference path, detector, pump and filter around a behavioural QVCO and divider
.include tt.spice
.include ../../build/netlist/bias_cgm.spice
.include ../../build/netlist/refbuf.spice
.include ../../build/netlist/pfd_tspc.spice
.include ../../build/netlist/pump.spice
.include ../../build/netlist/filter.spice
.include ../../build/netlist/park.spice
.option method=trap

.param fref=125e6 ndiv=32 fvco={fref*ndiv}
.param kvco=280e6 vcentre=1.07 cvaractor=0.6p
.param tref=6n
* vco phase at time zero, in cycles, so the first divided edge is due at 3 ns
.param phase0=20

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

* divide by 32 from the total phase, inverted here and restored by the output inverter
bdiv fb_drive 0 v={0.5*vdd*(1 - tanh(100*sin(2*pi*(fvco*time + phase0 + v(excess))/ndiv)))}
xfbp fb fb_drive vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfbn fb fb_drive 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preset filter, dump node and detector reset state
.ic v(vcp)=1.07 v(vc1)=1.07 v(vctrl)=1.07 v(xpump.dump)=1.07 v(excess)=0
.ic v(up)=0 v(upb)=1.8 v(xpfd.up_n)=1.8 v(xpfd.hold_up)=1.8
.ic v(dn)=0 v(dnb)=1.8 v(xpfd.dn_n)=1.8 v(xpfd.hold_dn)=1.8
.ic v(xpfd.reset_raw)=0 v(xpfd.reset)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* first edges, with the reference after the first feedback edge
save v(ref_buf) v(fb) v(vctrl)
tran 5p 8n 0 5p
if abs(v(vctrl)[0] - 1.07) > 1m
  echo "error: the operating point dropped the preset"
  quit 1
end
meas tran tfirst when v(fb)=0.9 rise=1
meas tran tbuffer when v(ref_buf)=0.9 rise=1
let tstart = tfirst - 700p - (tbuffer - 6n)

* reference placed for the phase error at the detector
alterparam tref = $&tstart
reset
save v(ref_buf) v(fb) v(vctrl) v(vc1)
tran 5p 1.2u 0 5p
if abs(v(vctrl)[0] - 1.07) > 1m
  echo "error: the operating point dropped the preset"
  quit 1
end
wrdata loop_stage_pump.txt v(ref_buf) v(fb) v(vctrl) v(vc1)
.endc
.end
