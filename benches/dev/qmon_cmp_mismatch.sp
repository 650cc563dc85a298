quadrature monitor comparator mismatch testbench: input-referred offset of one draw
* Run from a folder that holds header.spice and cells.spice, with signoff's start-up file
* (set ngbehavior=hsa) found through SPICE_USERINIT_DIR. For a mismatch draw the header loads
* the kit's tt_mm section (MC_MM_SWITCH=1) and sets .option seed to the draw's number.
* The ramp spans 80 mV in 250 strobes, so the offset is read to 0.32 mV, and the code stays at 16.
.include header.spice
.include cells.spice
.include ../../build/netlist/qmon_rc.spice
.include ../../build/netlist/qmon_ladder.spice
.include ../../build/netlist/qmon_cmp.spice
.option method=gear

.param swing=0.32 cm={vdd-swing/2} ramp=80m

vsupply vdd 0 {vdd}
xbias vdd 0 vbn vbp bias_cgm
ven en 0 {vdd}

* detector side
vdp tp 0 pwl(0 {cm-ramp/2} 100n {cm-ramp/2} 2.1u {cm+ramp/2})
vdn tn 0 pwl(0 {cm+ramp/2} 100n {cm+ramp/2} 2.1u {cm-ramp/2})
xrp1 tp mp vdd sky130_fd_pr__res_high_po W=1 L=5 mult=1 m=1
xrp2 mp detp vdd sky130_fd_pr__res_high_po W=1 L=5 mult=1 m=1
xrn1 tn mn vdd sky130_fd_pr__res_high_po W=1 L=5 mult=1 m=1
xrn2 mn detn vdd sky130_fd_pr__res_high_po W=1 L=5 mult=1 m=1
xfilter vdd 0 0 0 0 0 0 detp detn filtp filtn qmon_rc

* code 16 from logic gates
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
vb0 s0 0 {vdd}
xg4 s4 code4 vdd 0 qmon_gate
xg3 s3 code3 vdd 0 qmon_gate
xg2 s2 code2 vdd 0 qmon_gate
xg1 s1 code1 vdd 0 qmon_gate
xg0 s0 code0 vdd 0 qmon_gate
xladder vdd 0 en vbn code0 code1 code2 code3 code4 refp refn qmon_ladder

* strobe from a logic gate, rising every 8 ns from 100 ns
vst sst 0 pulse({vdd} 0 100n 100p 100p 3.9n 8n)
xgs sst strobe vdd 0 qmon_gate
xcmp vdd 0 filtp filtn refp refn strobe en out qmon_cmp
cout out 0 10f

.tran 10p 2.12u 0 20p

.control
set num_threads=1
run
let input = v(filtp) - v(filtn)
let threshold = v(refp) - v(refn)
let half = 0.9

* the input at the last strobe before the output first rises; a draw whose output
* starts high or never rises is reported out of range
meas tran tflip when v(out)=$&half rise=1 from=101n
let tstrobe = 100n + 8n*floor((tflip - 100n - 1p)/8n)
meas tran vin find input at=$&tstrobe
meas tran vth find threshold at=$&tstrobe
let offset = (vin - vth)*1e3
echo "comparator: offset_mv $&offset"
.endc
.end
