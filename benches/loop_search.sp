* band search and vctrl preset, shared by the loop decks

.control
set num_threads=1
let target = 4e9
let kvco_guess = 250e6

* band search with park on, the pump off and no reference edge
alterparam park_on = 1
alterparam pump_on = 0
alterparam trelease = 1p
set code = 0
set result_code = -1
set result_freq = 0
set next_code = -1
set next_freq = 0
foreach bit 4 2 1 0
  if $bit eq 0
    if $result_code ge 0
      break
    end
  end
  let trial = $code + $bit
  set trial = "$&trial"
  alterparam band = $trial
  reset
  save v(li_p) v(li_n) v(xip.vctrl) v(vdd)
  tran 5p 16n 0 5p
  let vpark = v(vdd)[0]/2
  if abs(v(xip.vctrl)[0] - vpark) gt 1m
    echo "error: the operating point dropped the preset"
    quit 1
  end

  * 32 VCO periods after the kick has settled
  let vco = v(li_p) - v(li_n)
  let tbegin = -1
  let tend = -1
  meas tran tbegin when vco=0 rise=1 td=6n
  meas tran tend when vco=0 rise=33 td=6n
  if tbegin lt 0 | tend lt 0
    echo "error: band $trial did not oscillate"
    quit 1
  end
  let freq = 32/(tend - tbegin)
  echo "band $trial: $&freq Hz at vctrl $&vpark V"

  * fewer than 256 reference edges in 256 feedback cycles is fast, and the bit is kept
  * the fourth trial, of 000, is the result whatever its speed
  if freq gt target | $bit eq 0
    set code = $trial
    set result_code = $trial
    set result_freq = "$&freq"
  else
    set next_code = $trial
    set next_freq = "$&freq"
  end
end

* nearer of the result and the next code up
let chosen = $result_code
let chosen_freq = $result_freq
if $next_code ge 0
  if abs($next_freq - target) lt abs($result_freq - target)
    let chosen = $next_code
    let chosen_freq = $next_freq
  end
end
set band_code = "$&chosen"
echo "band_code = $band_code"

* lock preset from one run with vctrl held by the bench source, at vpark and then, from 106 ns,
* at a second level. The varactor gates drift through their bias resistors for tens of ns after
* the start, which left the preset up to 0.11 V off at ff, so the first frequency is read after
* 96 ns. At the step the tank already swings, and the second is read 30 ns after it: at tt, ss and
* ff this gave the tuning slope within 8 % and the preset within 2 mV of those from two separate
* runs of 106 ns (note "loop: preset in one run").
alterparam band = $band_code
alterparam park_on = 0
alterparam pump_on = 0
alterparam trelease = 1
let vlow = 0.4
let vhigh = 2*vpark - 0.4
let vsecond = vpark + (target - chosen_freq)/kvco_guess
if abs(vsecond - vpark) lt 50m
  let vsecond = vpark + 50m
end
let vsecond = vsecond lt vlow ? vlow : vsecond gt vhigh ? vhigh : vsecond
set vlow = "$&vlow"
set vhigh = "$&vhigh"
set vfirst = "$&vpark"
set vsecond = "$&vsecond"
alterparam vpreset = $vfirst
alterparam vpreset_after = $vsecond
alterparam tpreset_step = 106n
reset
save v(li_p) v(li_n) v(xip.vctrl)
tran 5p 146n 0 5p
if abs(v(xip.vctrl)[0] - $vfirst) gt 1m
  echo "error: the operating point dropped the preset"
  quit 1
end
let vco = v(li_p) - v(li_n)
let vheld = v(xip.vctrl)
let vafter = -1
meas tran vafter find vheld at=140n
if abs(vafter - $vsecond) gt 1m
  echo "error: the preset source did not step to $vsecond V"
  quit 1
end
set pass = 1
foreach td 96n 136n
  let tbegin = -1
  let tend = -1
  meas tran tbegin when vco=0 rise=1 td=$td
  meas tran tend when vco=0 rise=33 td=$td
  if tbegin lt 0 | tend lt 0
    echo "error: band $band_code did not oscillate after $td"
    quit 1
  end
  let freq = 32/(tend - tbegin)
  if $pass eq 1
    echo "band $band_code: $&freq Hz at vctrl $vfirst V"
    set ffirst = "$&freq"
  else
    echo "band $band_code: $&freq Hz at vctrl $vsecond V"
    set fsecond = "$&freq"
  end
  set pass = 2
end
if abs($fsecond - $ffirst) lt 1e6
  echo "error: vctrl does not tune band $band_code"
  quit 1
end
let vstart = $vfirst + (target - $ffirst)*($vsecond - $vfirst)/($fsecond - $ffirst)
let vstart = vstart lt $vlow ? $vlow : vstart gt $vhigh ? $vhigh : vstart
set vctrl_preset = "$&vstart"
echo "vctrl_preset_v = $vctrl_preset"

* lock runs start from the preset with park open and the pump on, the source held throughout
alterparam vpreset = $vctrl_preset
alterparam tpreset_step = 1
alterparam pump_on = 1
alterparam trelease = 1p
.endc
