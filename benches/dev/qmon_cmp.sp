quadrature monitor comparator testbench: offset, decision time and supply current against the ladder
* Run from a folder that holds the corner's header.spice and cells.spice, with signoff's
* start-up file (set ngbehavior=hsa) found through SPICE_USERINIT_DIR.
* The filter's code lines are tied low, so its hold stays open and the ramp reaches the comparator.
* The detector is replaced by its Thevenin source behind its two load units and the filter.
* Gear integration, because trap stopped with a time step too small at the first strobe.
.include header.spice
.include cells.spice
.include ../../build/netlist/qmon_rc.spice
.include ../../build/netlist/qmon_ladder.spice
.include ../../build/netlist/qmon_cmp.spice
.option method=gear

* half is half a ladder step at tt (3.2 mV)
.param swing=0.32 cm={vdd-swing/2} ramp=2m half=1.6m

vsupply vdd 0 {vdd}
vcomparator vddc 0 {vdd}
xbias vdd 0 vbn vbp bias_cgm
ven en 0 pwl(0 {vdd} 2.85u {vdd} 2.85005u 0)

* detector side, a slow ramp through zero, then half a step above zero from 2.2 us
vdp tp 0 pwl(0 {cm-ramp/2} 100n {cm-ramp/2} 2.1u {cm+ramp/2} 2.2u {cm+half/2})
vdn tn 0 pwl(0 {cm+ramp/2} 100n {cm+ramp/2} 2.1u {cm-ramp/2} 2.2u {cm-half/2})
xrp1 tp mp vdd sky130_fd_pr__res_high_po W=1 L=5 mult=1 m=1
xrp2 mp detp vdd sky130_fd_pr__res_high_po W=1 L=5 mult=1 m=1
xrn1 tn mn vdd sky130_fd_pr__res_high_po W=1 L=5 mult=1 m=1
xrn2 mn detn vdd sky130_fd_pr__res_high_po W=1 L=5 mult=1 m=1
xfilter vdd 0 0 0 0 0 0 detp detn filtp filtn qmon_rc

* code bits from logic gates, 16 during the ramp, then 17 and 16 in turn every 64 ns from 2.5 us
.subckt qmon_gate in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends
vb4 s4 0 0
vb3 s3 0 {vdd}
vb2 s2 0 {vdd}
vb1 s1 0 {vdd}
vb0 s0 0 pulse({vdd} 0 2.5u 50p 50p 64n 128n)
xg4 s4 code4 vdd 0 qmon_gate
xg3 s3 code3 vdd 0 qmon_gate
xg2 s2 code2 vdd 0 qmon_gate
xg1 s1 code1 vdd 0 qmon_gate
xg0 s0 code0 vdd 0 qmon_gate
xladder vdd 0 en vbn code0 code1 code2 code3 code4 refp refn qmon_ladder

* strobe from a logic gate, rising every 32 ns from 30 ns
vst sst 0 pulse({vdd} 0 30n 100p 100p 15.9n 32n)
xgs sst strobe vdd 0 qmon_gate
xcmp vddc 0 filtp filtn refp refn strobe en out qmon_cmp
cout out 0 10f

.tran 10p 2.9u 0 20p

.control
set num_threads=1
run
let input = v(filtp) - v(filtn)
let threshold = v(refp) - v(refn)
let split = abs(v(xcmp.outp) - v(xcmp.outn))
let half = 0.9

* offset, the input at the last strobe before the output first rises
meas tran tflip when v(out)=$&half rise=1
let tstrobe = 30n + 32n*floor((tflip - 30n - 1p)/32n)
meas tran vin find input at=$&tstrobe
meas tran vth find threshold at=$&tstrobe
let offset = (vin - vth)*1e6
let resolution = 4e-3/62.5*1e6
let tfrom = tflip - 20n
meas tran tsflip when v(strobe)=$&half rise=last from=$&tfrom to=$&tflip
let dflip = (tflip - tsflip)*1e12
echo "comparator: offset_uv $&offset resolution_uv $&resolution decision_at_offset_ps $&dflip"

* half a step of overdrive either way, strobe 50 % to output 50 % and to the strongarm outputs 0.9 V apart
meas tran trise when v(out)=$&half rise=1 from=2.5u
let tfrom = trise - 20n
meas tran tsrise when v(strobe)=$&half rise=last from=$&tfrom to=$&trise
meas tran tsplitrise when split=$&half rise=1 from=$&tsrise
let drise = (trise - tsrise)*1e12
let srise = (tsplitrise - tsrise)*1e12
meas tran tfall when v(out)=$&half fall=1 from=2.5u
let tfrom = tfall - 20n
meas tran tsfall when v(strobe)=$&half rise=last from=$&tfrom to=$&tfall
meas tran tsplitfall when split=$&half rise=1 from=$&tsfall
let dfall = (tfall - tsfall)*1e12
let sfall = (tsplitfall - tsfall)*1e12
meas tran in17 find input at=2.55u
meas tran step17 find threshold at=2.55u
meas tran in16 find input at=2.62u
meas tran step16 find threshold at=2.62u
let above = (in16 - step16)*1000
let below = (in17 - step17)*1000
echo "comparator: overdrive_mv $&above $&below decision_rise_ps $&drise $&srise decision_fall_ps $&dfall $&sfall"

* supply current of the comparator, on over 64 strobes, and off between two strobe edges
meas tran ion avg i(vcomparator) from=450n to=2.498u
meas tran ioff avg i(vcomparator) from=2.881u to=2.893u
let on_ua = -ion*1e6
let off_na = -ioff*1e9
echo "comparator: supply_on_ua $&on_ua supply_off_na $&off_na"
.endc
.end
