refbuf, pfd_tspc, pump and filter static phase offset bench
* swap tt.spice for ss.spice or ff.spice for the other corners
.include tt.spice
.include ../../build/netlist/bias_cgm.spice
.include ../../build/netlist/refbuf.spice
.include ../../build/netlist/pfd_tspc.spice
.include ../../build/netlist/pump.spice
.include ../../build/netlist/filter.spice
.option method=trap
.param vcp0=1.07 enable=1 tref=5n tfb=5n refon=1 fbon=1

vsup vdd 0 {vdd}
xbias vdd 0 vbn vbp bias_cgm
cbn vbn 0 0.5p
cbp vbp 0 0.5p

* reference from off chip, 50 ohm into pad and wire
vref refsrc 0 pulse(0 {vdd*refon} {tref} 100p 100p 3.9n 8n)
rref refsrc refpad 50
cpad refpad 0 1p
xrefbuf vdd 0 refpad ref refbuf
cref ref 0 10f

* feedback from a copy of the divider output inverter
vfb fbsrc 0 pulse({vdd} {vdd*(1-fbon)} {tfb} 65p 65p 3.935n 8n)
xfbp fb fbsrc vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfbn fb fbsrc 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cfb fb 0 10f

xpfd vdd 0 ref fb up upb dn dnb pfd_tspc

* pump into the filter through a current probe, varactors as 0.6 pF
ven en 0 {vdd*enable}
xpump vdd 0 up upb dn dnb en vbn vbp out pump
vprobe out vcp 0
xfilter 0 vcp vc1 vctrl filter
cvar vctrl 0 0.6p

.ic v(vcp)={vcp0} v(vc1)={vcp0} v(vctrl)={vcp0} v(xpump.dump)={vcp0}
.ic v(up)=0 v(upb)={vdd} v(dn)=0 v(dnb)={vdd}
.ic v(xpfd.up_n)={vdd} v(xpfd.hold_up)={vdd} v(xpfd.dn_n)={vdd} v(xpfd.hold_dn)={vdd}
.ic v(xpfd.reset_raw)=0 v(xpfd.reset)=0

.control
set num_threads=1
set noaskquit

* equal source delays, input skew at the pfd
tran 2p 30n 0 2p
let vs = v(vdd)[0]
let half = vs/2
let lo = 0.1*vs
let hi = 0.9*vs
let vcp_start = v(vcp)[0]
let dump_start = v(xpump.dump)[0]
echo "preset vcp $&vcp_start dump $&dump_start"
meas tran skew trig v(ref) val=$&half rise=2 targ v(fb) val=$&half rise=2
meas tran ref_rise trig v(ref) val=$&lo rise=2 targ v(ref) val=$&hi rise=2
meas tran fb_rise trig v(fb) val=$&lo rise=2 targ v(fb) val=$&hi rise=2
meas tran up_rise trig v(up) val=$&lo rise=2 targ v(up) val=$&hi rise=2
meas tran up_fall trig v(up) val=$&hi fall=2 targ v(up) val=$&lo fall=2
meas tran dn_rise trig v(dn) val=$&lo rise=2 targ v(dn) val=$&hi rise=2
meas tran dn_fall trig v(dn) val=$&hi fall=2 targ v(dn) val=$&lo fall=2
meas tran up_peak max v(up) from=12n to=14n
meas tran upb_floor min v(upb) from=12n to=14n
meas tran dn_peak max v(dn) from=12n to=14n
meas tran dnb_floor min v(dnb) from=12n to=14n
echo "10-90 edges: ref $&ref_rise fb $&fb_rise up $&up_rise $&up_fall dn $&dn_rise $&dn_fall"
echo "pulse extremes: up $&up_peak upb $&upb_floor dn $&dn_peak dnb $&dnb_floor"
set vsup = "$&vs"
set half = "$&half"
set skew = "$&skew"
destroy all

echo "col offset_set offset q_cycle upn_width dnn_width up_width dn_width upb_width dnb_width"
foreach offset -40p -20p 0 20p 40p
  let tfb = 5n + $offset - $skew
  alterparam tfb = $&tfb
  reset
  tran 2p 101n 0 2p
  let offset_in = -1
  let q = 0
  let wup = -1
  let wdn = -1
  let wupb = -1
  let wdnb = -1
  let wupn = -1
  let wdnn = -1
  meas tran offset_in trig v(ref) val=$half rise=8 targ v(fb) val=$half rise=8
  meas tran q integ i(vprobe) from=33n to=97n
  meas tran wup trig v(up) val=$half rise=8 targ v(up) val=$half fall=8
  meas tran wdn trig v(dn) val=$half rise=8 targ v(dn) val=$half fall=8
  meas tran wupb trig v(upb) val=$half fall=8 targ v(upb) val=$half rise=8
  meas tran wdnb trig v(dnb) val=$half fall=8 targ v(dnb) val=$half rise=8
  meas tran wupn trig v(xpfd.up_n) val=$half fall=8 targ v(xpfd.up_n) val=$half rise=8
  meas tran wdnn trig v(xpfd.dn_n) val=$half fall=8 targ v(xpfd.dn_n) val=$half rise=8
  let row = vector(9)
  let row[0] = $offset*1e12
  let row[1] = offset_in*1e12
  let row[2] = q/8*1e15
  let row[3] = wupn*1e12
  let row[4] = wdnn*1e12
  let row[5] = wup*1e12
  let row[6] = wdn*1e12
  let row[7] = wupb*1e12
  let row[8] = wdnb*1e12
  echo "row $&row"
  destroy all
end

* leakage at the filter, pump disabled, then detector inputs quiet
let tfb = 5n - $skew
alterparam tfb = $&tfb
alterparam enable=0
reset
tran 2p 101n 0 2p
meas tran q_off integ i(vprobe) from=33n to=97n
let q_off = q_off/8*1e15
echo "pump disabled: q_cycle $&q_off"
destroy all
alterparam enable=1
alterparam refon=0
alterparam fbon=0
reset
tran 2p 101n 0 2p
meas tran q_quiet integ i(vprobe) from=33n to=97n
let q_quiet = q_quiet/8*1e15
echo "inputs quiet: q_cycle $&q_quiet"
.endc
.end
