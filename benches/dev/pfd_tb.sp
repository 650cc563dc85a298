refbuf and pfd_tspc transfer, reset, skew and frequency-detect bench
* swap tt.spice for ss.spice or ff.spice for the other corners
.include tt.spice
.include ../../build/netlist/refbuf.spice
.include ../../build/netlist/pfd_tspc.spice
.option method=trap

* supplies, one per cell for current
vsup_ref vdd_ref 0 {vdd}
vsup_pfd vdd_pfd 0 {vdd}

* reference from off chip, 50 ohm into pad and wire
vref ref_source 0 pulse(0 {vdd} 5n 100p 100p 3.9n 8n)
rref ref_source pad 50
cpad pad 0 1p
xrefbuf vdd_ref 0 pad ref refbuf

* feedback through a logic gate output resistance
vfb fb_source 0 pulse(0 {vdd} 5n 60p 60p 3.94n 8n)
rfb fb_source fb 1k

xpfd vdd_pfd 0 ref fb up upb dn dnb pfd_tspc

* pump switch gates
cup up 0 10f
cupb upb 0 10f
cdn dn 0 10f
cdnb dnb 0 10f

.control
set num_threads=1
set noaskquit

* path delays with both sources at 5 ns
tran 1p 30n 0 1p
let vsup = v(vdd_pfd)[0]
let half = vsup/2
let lo = 0.1*vsup
let hi = 0.9*vsup
let t_ref = -1
let t_in = -1
meas tran t_ref trig v(ref_source) val=$&half rise=2 targ v(ref) val=$&half rise=2
meas tran t_in trig v(ref) val=$&half rise=2 targ v(fb) val=$&half rise=2
let skew = -t_in
let pad_delay = -1
let ref_rise = -1
let ref_fall = -1
let ref_delay_fall = -1
meas tran pad_delay trig v(pad) val=$&half rise=2 targ v(ref) val=$&half rise=2
meas tran ref_delay_fall trig v(pad) val=$&half fall=2 targ v(ref) val=$&half fall=2
meas tran ref_rise trig v(ref) val=$&lo rise=2 targ v(ref) val=$&hi rise=2
meas tran ref_fall trig v(ref) val=$&hi fall=2 targ v(ref) val=$&lo fall=2
let iref = -1
meas tran iref avg i(vsup_ref) from=13n to=29n
echo "supply $&vsup V"
echo "refbuf delay source to ref $&t_ref, pad to ref rise $&pad_delay fall $&ref_delay_fall"
echo "refbuf output 10-90 rise $&ref_rise fall $&ref_fall, supply current $&iref"
echo "fb ahead of ref at the pfd by $&skew with equal source delays"
set vsup = "$&vsup"
set half = "$&half"
set skew = "$&skew"
destroy all

* transfer, fb later than ref by offset at the pfd inputs
echo "offset_set offset_in up_width dn_width reset_width up_skew_rise up_skew_fall dn_skew_rise dn_skew_fall i_pfd"
foreach offset -2n -500p -100p -20p 0 20p 100p 500p 2n
  let delay_fb = 5n + $offset + $skew
  alter @vfb[pulse] = [ 0 $vsup $&delay_fb 60p 60p 3.94n 8n ]
  alter @vref[pulse] = [ 0 $vsup 5n 100p 100p 3.9n 8n ]
  tran 1p 45n 0 2p
  let offset_in = -1
  let up_width = -1
  let dn_width = -1
  let reset_width = -1
  let up_skew_rise = -1
  let up_skew_fall = -1
  let dn_skew_rise = -1
  let dn_skew_fall = -1
  let i_pfd = -1
  meas tran offset_in trig v(ref) val=$half rise=4 targ v(fb) val=$half rise=4
  meas tran up_width trig v(up) val=$half rise=4 targ v(up) val=$half fall=4
  meas tran dn_width trig v(dn) val=$half rise=4 targ v(dn) val=$half fall=4
  meas tran reset_width trig v(xpfd.reset) val=$half rise=4 targ v(xpfd.reset) val=$half fall=4
  meas tran up_skew_rise trig v(upb) val=$half fall=4 targ v(up) val=$half rise=4
  meas tran up_skew_fall trig v(upb) val=$half rise=4 targ v(up) val=$half fall=4
  meas tran dn_skew_rise trig v(dnb) val=$half fall=4 targ v(dn) val=$half rise=4
  meas tran dn_skew_fall trig v(dnb) val=$half rise=4 targ v(dn) val=$half fall=4
  meas tran i_pfd avg i(vsup_pfd) from=21n to=45n
  let row = vector(10)
  let row[0] = $offset*1e12
  let row[1] = offset_in*1e12
  let row[2] = up_width*1e12
  let row[3] = dn_width*1e12
  let row[4] = reset_width*1e12
  let row[5] = up_skew_rise*1e12
  let row[6] = up_skew_fall*1e12
  let row[7] = dn_skew_rise*1e12
  let row[8] = dn_skew_fall*1e12
  let row[9] = -i_pfd*1e6
  echo "row $&row"
  destroy all
end

* frequency detect, one 200 ns beat of fb at 120 and 130 MHz against ref at 125 MHz
echo "fb_period up_mean dn_mean up_share"
foreach period 8.3333333n 7.6923077n
  let width_fb = $period/2 - 60p
  alter @vfb[pulse] = [ 0 $vsup 5n 60p 60p $&width_fb $period ]
  tran 1p 205n 0 4p
  let up_mean = -1
  let dn_mean = -1
  meas tran up_mean avg v(up) from=5n to=205n
  meas tran dn_mean avg v(dn) from=5n to=205n
  let row = vector(4)
  let row[0] = $period*1e12
  let row[1] = up_mean/$vsup
  let row[2] = dn_mean/$vsup
  let row[3] = up_mean/(up_mean + dn_mean)
  echo "freq $&row"
  destroy all
end
.endc
.end
