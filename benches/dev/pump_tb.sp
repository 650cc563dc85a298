pump, bias_cgm, filter and park block bench
* swap tt.spice for ss.spice or ff.spice to run the other corners
.include tt.spice
.include ../../build/netlist/bias_cgm.spice
.include ../../build/netlist/pump.spice
.include ../../build/netlist/filter.spice
.include ../../build/netlist/park.spice
.option method=trap noinit
.param vo=0.9 tr=30p per=8n td=4n pwu=150p pwd=150p upon=1 dnon=1 enable=1 parked=0
.param unit_ad='4*0.29' unit_pd='2*(4+0.29)' unitp_ad='10*0.29' unitp_pd='2*(10+0.29)'

* bias under test, 0.5 pF of mirror gates on each output
vddb vddb 0 {vdd}
xb vddb 0 vbn vbp bias_cgm
cbn vbn 0 0.5p
cbp vbp 0 0.5p
vrefn refn 0 0.9
xrefn refn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad={unit_ad} as={unit_ad} pd={unit_pd} ps={unit_pd}
vrefp refp 0 0.9
xrefp refp vbp vddb vddb sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad={unitp_ad} as={unitp_ad} pd={unitp_pd} ps={unitp_pd}

* ideal bias for comparison
vddi vddi 0 {vdd}
ibn vddi vbni 20u
xdn vbni vbni 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad={unit_ad} as={unit_ad} pd={unit_pd} ps={unit_pd}
ibp vbpi 0 20u
xdp vbpi vbpi vddi vddi sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad={unitp_ad} as={unitp_ad} pd={unitp_pd} ps={unitp_pd}

* pfd drive, reset pulse by default
vup up 0 pulse(0 {vdd*upon} {td} {tr} {tr} {pwu} {per})
vupb upb 0 pulse({vdd} {vdd*(1-upon)} {td} {tr} {tr} {pwu} {per})
vdn dn 0 pulse(0 {vdd*dnon} {td} {tr} {tr} {pwd} {per})
vdnb dnb 0 pulse({vdd} {vdd*(1-dnon)} {td} {tr} {tr} {pwd} {per})
ven en 0 {vdd*enable}

* pump on bias_cgm, output held
vddp vddp 0 {vdd}
xp vddp 0 up upb dn dnb en vbn vbp out pump
vout out 0 {vo}

* static copies for the dc sweeps, up and down held on, on bias_cgm and on the ideal bias
vsu su 0 {vdd}
vsub sub 0 0
vddq vddq 0 {vdd}
xq vddq 0 su sub su sub en vbn vbp outq pump
voutq outq 0 {vo}
xqi vddq 0 su sub su sub en vbni vbpi outqi pump
voutqi outqi 0 {vo}

* park onto the filter, varactors as 1.2 pF
vddk vddk 0 {vdd}
vpark park 0 pwl(0 0 100n 0 100.1n {vdd*parked})
xk vddk 0 park vctrl vc1 park
xf 0 vcp vc1 vctrl filter
cvar vctrl 0 1.2p
.ic v(vctrl)=0 v(vc1)=0 v(vcp)=0

* bias start-up from a supply ramp
vdds vdds 0 pwl(0 0 10n 0 30n {vdd})
xs vdds 0 vbns vbps bias_cgm
cbns vbns 0 0.5p
cbps vbps 0 0.5p
vrefs refs 0 0.9
xrefs refs vbns 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad={unit_ad} as={unit_ad} pd={unit_pd} ps={unit_pd}

* filter values, own instances
vr1 r1a 0 dc 1 ac 1
xfr 0 r1a r1b r1c filter
vr1b r1b 0 0
vr1c r1c 0 0
vc1a c1a 0 dc 0 ac 1
xfc 0 c1p c1a c1c filter
vc1p c1p 0 0

.control
set num_threads=1
set wr_singlescale
option numdgt=5

* bias and supply currents
op
echo "bias: vbn $&v(vbn) vbp $&v(vbp)"
let irefn = -i(vrefn)
let irefp = i(vrefp)
let ibias = -i(vddb)
let ipump = -i(vddp)
let ipark = -i(vddk)
echo "ref nmos unit (A): $&irefn  ref pmos unit (A): $&irefp  bias supply (A): $&ibias"
echo "pump idle supply (A): $&ipump  park off supply (A): $&ipark"

* filter: r1 and r3 from dc current, c1 and c2 from the reactive part at 1 mhz
let r1 = 1/i(vr1b)
let r3 = 1/i(vr1c)
echo "filter r1 (ohm): $&r1  r3 (ohm): $&r3"
ac lin 1 1meg 1meg
let c2node = -imag(i(vr1))/(2*pi*1e6)
let c1node = -imag(i(vc1a))/(2*pi*1e6)
echo "filter c1 node (F): $&c1node  c2 node (F): $&c2node"

* dc sweeps with up and down on together: net current, then disabled leakage
dc voutq 0.4 1.4 0.5
let net = i(voutq)
print net
dc voutqi 0.4 1.4 0.5
let netideal = i(voutqi)
print netideal
alterparam enable=0
reset
dc voutq 0.4 1.4 0.5
let leak = i(voutq)
print leak
alterparam enable=1

* transients per output voltage: reset pulses, up alone, down alone
foreach v 0.4 0.9 1.31 1.4
  alterparam vo=$v
  alterparam pwu=150p
  alterparam pwd=150p
  alterparam upon=1
  alterparam dnon=1
  reset
  tran 2p 60n 0 5p
  meas tran qpair integ i(vout) from=52n to=60n
  meas tran dumpmax max v(xp.dump) from=52n to=60n
  meas tran dumpmin min v(xp.dump) from=52n to=60n
  set qpair = "$&qpair"
  set dumpmin = "$&dumpmin"
  set dumpmax = "$&dumpmax"
  alterparam pwu=3n
  alterparam dnon=0
  alterparam per=1u
  alterparam td=30n
  reset
  tran 2p 40n 0 5p
  meas tran iup avg i(vout) from=31n to=32.8n
  meas tran dumpup min v(xp.dump) from=30n to=40n
  set iup = "$&iup"
  set dumpup = "$&dumpup"
  alterparam upon=0
  alterparam dnon=1
  alterparam pwd=3n
  reset
  tran 2p 40n 0 5p
  meas tran idnneg avg i(vout) from=31n to=32.8n
  meas tran dumpdn max v(xp.dump) from=30n to=40n
  let idn = -idnneg
  let mis = 200*($iup - idn)/($iup + idn)
  alterparam per=8n
  alterparam td=4n
  echo "vout $v: qpair (C) $qpair  iup (A) $iup  idn (A) $&idn  mismatch (%) $&mis"
  echo "vout $v: dump in reset pulses $dumpmin to $dumpmax, lowest in up alone $dumpup, highest in down alone $&dumpdn"
end

* park settling and bias start-up, pump quiet
alterparam upon=0
alterparam dnon=0
alterparam enable=0
alterparam parked=1
reset
tran 100p 2u 0 1n
meas tran vfin find v(vctrl) at=2u
meas tran v1fin find v(vc1) at=2u
let vctrl99 = 0.99*vfin
let vc199 = 0.99*v1fin
meas tran tctrl when v(vctrl)=vctrl99 cross=1
meas tran tc1 when v(vc1)=vc199 cross=1
let tctrl = tctrl - 100n
let tc1 = tc1 - 100n
meas tran iparked avg i(vddk) from=1.9u to=2u
let iparked = -iparked
meas tran istart find i(vrefs) at=2u
let istart99 = 0.99*istart
meas tran tstart when i(vrefs)=istart99 cross=1
let tstart = tstart - 10n
let istart = -istart
echo "park: vctrl $&vfin vc1 $&v1fin settle to 1 % vctrl $&tctrl s vc1 $&tc1 s supply $&iparked A"
echo "start-up: ref $&istart A, 99 % at $&tstart s after the ramp start"
.endc
.end
