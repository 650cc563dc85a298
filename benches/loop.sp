cadquadclock loop on transistors, manual mode, searched band and preset vctrl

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

* reference 900 ps ahead of it, about 700 ps at the detector after the reference buffer
let tstart = tfirst - 900p
alterparam tref = $&tstart
reset
save v(ref_buf) v(xip.fb) v(xip.vctrl) v(xip.vc1) v(vdd)
tran 5p 1.3u 0 5p
if abs(v(xip.vctrl)[0] - $vctrl_preset) gt 1m
  echo "error: the operating point dropped the preset"
  quit 1
end
let ref = v(ref_buf)/v(vdd)
let fb = v(xip.fb)/v(vdd)
let vctrl = v(xip.vctrl)
let vc1 = v(xip.vc1)
wrdata loop.dat ref fb vctrl vc1
.endc
.end
