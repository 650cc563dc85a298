cadquadclock pump start-up on a supply ramp

* 1 us ramp from zero, as at power-up
vdd vdd 0 pwl(0 0 1u {vdd})

xbias vdd 0 vbn vbp bias_cgm

* detector and logic outputs through a gate's output resistance
* The idle-high lines and the enable ramp with the supply, as a gate on that supply would.
* After 3 us, one 3 ns pulse of up alone and then one of dn alone, as the detector gives while acquiring.
* A switch held on for good drains the dump node, so the currents are read inside the pulses.
vup up_drive 0 pwl(0 0 3u 0 3.00003u {vdd} 3.003u {vdd} 3.00303u 0)
vupb upb_drive 0 pwl(0 0 1u {vdd} 3u {vdd} 3.00003u 0 3.003u 0 3.00303u {vdd})
vdn dn_drive 0 pwl(0 0 3.006u 0 3.00603u {vdd} 3.009u {vdd} 3.00903u 0)
vdnb dnb_drive 0 pwl(0 0 1u {vdd} 3.006u {vdd} 3.00603u 0 3.009u 0 3.00903u {vdd})
ven en_drive 0 pwl(0 0 1u {vdd})
rup up_drive up 2k
rupb upb_drive upb 2k
rdn dn_drive dn 2k
rdnb dnb_drive dnb 2k
ren en_drive en 2k

xpump vdd 0 up upb dn dnb en vbn vbp out pump

* filter side held at mid-rail by the measuring source
vout out 0 pwl(0 0 1u {vdd/2})

.control
set num_threads=1
tran 10p 3.012u 0 100p
meas tran up_a avg i(vout) from=3.0012u to=3.0028u
meas tran down_a avg i(vout) from=3.0072u to=3.0088u
meas tran gp_v avg v(xpump.gp) from=2.9u to=3u
let up_ua = 1e6*up_a
let down_ua = -1e6*down_a
let start_ua = up_ua
if down_ua < up_ua
  let start_ua = down_ua
end
print up_ua down_ua start_ua gp_v
.endc
.end
