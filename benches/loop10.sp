cadquadclock ten reference cycles on transistors, started in lock

.include $ROOT/benches/loop_common.sp
.include $ROOT/benches/loop_search.sp

.param tref=200n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* free-running start, reference held off, to find the first feedback edge
reset
save v(xip.fb) v(xip.vctrl) v(vdd)
tran 5p 24n 0 5p
if abs(v(xip.vctrl)[0] - $vctrl_preset) gt 1m
  echo "error: the operating point dropped the preset"
  quit 1
end
let fbn = v(xip.fb)/v(vdd)
let tfirst = -1
meas tran tfirst when fbn=0.5 rise=1

* an edge within 2 ns leaves no room for the reference ahead of it, so the next one is taken
if tfirst gt 0 & tfirst lt 2n
  let tfirst = -1
  meas tran tfirst when fbn=0.5 rise=2
end
if tfirst lt 0
  echo "error: no feedback edge in the free-running start"
  quit 1
end
let tlate = tfirst + 50p
let tearly = tfirst - 50p
let tend = tfirst + 81n
set base = $&tfirst
set late = $&tlate
set early = $&tearly
set stop = $&tend

* in phase
alterparam tref = $base
reset
save v(ref_buf) v(xip.fb) v(xip.vc1) v(xip.vctrl) v(li_p) v(li_n) v(vdd) i(vdd)
tran 5p $stop 0 5p
if abs(v(xip.vctrl)[0] - $vctrl_preset) gt 1m
  echo "error: the operating point dropped the preset"
  quit 1
end
let supply = -i(vdd)*v(vdd)
meas tran power_w avg supply from=$base to=$stop
let power_mw = power_w*1000
echo "power_mw = $&power_mw"
let ref = v(ref_buf)/v(vdd)
let fb = v(xip.fb)/v(vdd)
let vc1 = v(xip.vc1)
wrdata base.dat ref fb vc1 li_p li_n

* reference 50 ps late, then 50 ps early
alterparam tref = $late
reset
save v(ref_buf) v(xip.fb) v(xip.vc1) v(xip.vctrl) v(vdd)
tran 5p $stop 0 5p
if abs(v(xip.vctrl)[0] - $vctrl_preset) gt 1m
  echo "error: the operating point dropped the preset"
  quit 1
end
let ref = v(ref_buf)/v(vdd)
let fb = v(xip.fb)/v(vdd)
let vc1 = v(xip.vc1)
wrdata plus.dat ref fb vc1

alterparam tref = $early
reset
save v(ref_buf) v(xip.fb) v(xip.vc1) v(xip.vctrl) v(vdd)
tran 5p $stop 0 5p
if abs(v(xip.vctrl)[0] - $vctrl_preset) gt 1m
  echo "error: the operating point dropped the preset"
  quit 1
end
let ref = v(ref_buf)/v(vdd)
let fb = v(xip.fb)/v(vdd)
let vc1 = v(xip.vc1)
wrdata minus.dat ref fb vc1
.endc
.end
