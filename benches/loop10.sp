cadquadclock ten reference cycles on transistors, started in lock

.include $ROOT/benches/loop_common.sp
.include $ROOT/benches/loop_search.sp

.param tref=200n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* free-running start, reference held off, to find a feedback edge after the divider has settled
reset
save v(xip.fb) v(xip.vctrl) v(vdd)
tran 5p 40n 0 5p
if abs(v(xip.vctrl)[0] - $vctrl_preset) gt 1m
  echo "error: the operating point dropped the preset"
  quit 1
end
let fbn = v(xip.fb)/v(vdd)

* The first feedback intervals come while the tank is still growing, and at ff the first one
* is about half a count, so the reference starts on the first edge that ends an interval
* within a quarter of the 8 ns reference period; loop_measure counts from that edge on.
let tfirst = -1
let tprev = -1
foreach k 1 2 3 4
  let tk = -1
  meas tran tk when fbn=0.5 rise=$k
  if tk lt 0
    break
  end
  if tprev gt 0
    if abs(tk - tprev - 8n) lt 2n
      let tfirst = tk
      break
    end
  end
  let tprev = tk
end
if tfirst lt 0
  echo "error: no settled feedback edge in the free-running start"
  quit 1
end
let tgap = tfirst - tprev
echo "settled feedback edge at $&tfirst s, after an interval of $&tgap s"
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
