cadquadclock ten reference cycles on transistors, started in lock

.include $ROOT/benches/loop_common.sp

.param tref=200n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* free-running start, reference held off, to find the first feedback edge
save v(xip.fb) v(vdd)
tran 5p 24n 0 5p
let fbn = v(xip.fb)/v(vdd)
meas tran tfirst when fbn=0.5 rise=1
let tstop = tfirst + 81n

* in phase
let tbase = tfirst
alterparam tref = $&tbase
reset
save v(ref_buf) v(xip.fb) v(xip.vc1) v(li_p) v(li_n) v(vdd) i(vdd)
tran 5p $&tstop 0 5p
let ref = v(ref_buf)/v(vdd)
let fb = v(xip.fb)/v(vdd)
let vc1 = v(xip.vc1)
let supply = -i(vdd)*v(vdd)
meas tran power_w avg supply from=$&tfirst to=$&tstop
let power_mw = power_w*1000
echo "power_mw = $&power_mw"
wrdata base.dat ref fb vc1 li_p li_n

* reference 50 ps late, then 50 ps early
let tplus = tfirst + 50p
alterparam tref = $&tplus
reset
tran 5p $&tstop 0 5p
let ref = v(ref_buf)/v(vdd)
let fb = v(xip.fb)/v(vdd)
let vc1 = v(xip.vc1)
wrdata plus.dat ref fb vc1

let tminus = tfirst - 50p
alterparam tref = $&tminus
reset
tran 5p $&tstop 0 5p
let ref = v(ref_buf)/v(vdd)
let fb = v(xip.fb)/v(vdd)
let vc1 = v(xip.vc1)
wrdata minus.dat ref fb vc1
.endc
.end
