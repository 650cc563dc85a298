quadrature monitor comparator gain testbench: detector pair against ladder pair over the ladder's common level
* Run from a folder that holds the corner's header.spice and cells.spice, with signoff's
* start-up file (set ngbehavior=hsa) found through SPICE_USERINIT_DIR.
* The ladder runs alone first, to find the common level of refp and refn at every code. The
* comparator then takes the detector at the common level of code 16 and the ladder pair at
* each code's common level, and the small-signal gain of each pair to the first stage's
* outputs is read at 1 kHz, with the detector pair's gain to the strongarm inputs beside it.
.include header.spice
.include cells.spice
.include ../../build/netlist/qmon_ladder.spice
.include ../../build/netlist/qmon_cmp.spice

vsupply vdd 0 {vdd}
xbias vdd 0 vbn vbp bias_cgm
ven en 0 {vdd}
vst strobe 0 0

* ladder, code bits straight from sources
vc4 code4 0 0
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
xladder vdd 0 en vbn code0 code1 code2 code3 code4 ladderp laddern qmon_ladder

* comparator inputs
vip inp 0 1.6 ac 0
vin inn 0 1.6 ac 0
vrp refp 0 1.6 ac 0
vrn refn 0 1.6 ac 0
xcmp vdd 0 inp inn refp refn strobe en out qmon_cmp

.csparam supply={vdd}

.control
set num_threads=1

* detector pair at the common level of code 16
alter vc4 dc = $&supply
op
let centre = (v(ladderp) + v(laddern))/2
set centre = "$&centre"
alter vip dc = $centre
alter vin dc = $centre

* every code: the ladder's common level, then the gain of each pair there
set low = 10
set high = 0
let code = 0
while code < 32
  set code = "$&code"
  let bit = code
  let b4 = floor(bit/16)
  let bit = bit - 16*b4
  let b3 = floor(bit/8)
  let bit = bit - 8*b3
  let b2 = floor(bit/4)
  let bit = bit - 4*b2
  let b1 = floor(bit/2)
  let b0 = bit - 2*b1
  alter vc4 dc = b4*supply
  alter vc3 dc = b3*supply
  alter vc2 dc = b2*supply
  alter vc1 dc = b1*supply
  alter vc0 dc = b0*supply
  op
  let level = (v(ladderp) + v(laddern))/2
  set level = "$&level"
  alter vrp dc = $level
  alter vrn dc = $level
  alter vip ac = 0.5
  alter vin ac = -0.5
  alter vrp ac = 0
  alter vrn ac = 0
  ac lin 1 1k 1k
  let detector = mag(v(xcmp.sump) - v(xcmp.sumn))
  let total = mag(v(xcmp.drivep) - v(xcmp.driven))
  set detector = "$&detector"
  set total = "$&total"
  alter vip ac = 0
  alter vin ac = 0
  alter vrp ac = 0.5
  alter vrn ac = -0.5
  ac lin 1 1k 1k
  let ladder = mag(v(xcmp.sump) - v(xcmp.sumn))
  let ratio = $detector/ladder
  if ratio < $low
    set low = "$&ratio"
  end
  if ratio > $high
    set high = "$&ratio"
  end
  echo "code $code common $level gain_detector $detector gain_ladder $&ladder ratio $&ratio gain_to_strongarm $total"
  let code = $code + 1
end
let spread = ($high - $low)/$low*100
echo "comparator: detector_common $centre ratio_low $low ratio_high $high spread_pct $&spread"
.endc
.end
