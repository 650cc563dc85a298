quadrature monitor threshold ladder testbench: tap voltage against code, and code settling
* Run from a folder that holds the corner's header.spice and cells.spice, with signoff's
* start-up file (set ngbehavior=hsa) found through SPICE_USERINIT_DIR.
.include header.spice
.include cells.spice
.include ../../build/netlist/qmon_ladder.spice
.include ../../build/netlist/qmon_cmp.spice
.option method=trap

vsupply vdd 0 {vdd}
vladder vddl 0 {vdd}
xbias vdd 0 vbn vbp bias_cgm

* code bits from logic gates, stepped by the sequence below
.subckt qmon_gate in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

* code 16, then 15 at 100 ns, 31 at 200 ns and 0 at 300 ns; the sources are inverted by the gates
vb4 s4 0 pwl(0 0 100n 0 100.05n {vdd} 200n {vdd} 200.05n 0 300n 0 300.05n {vdd})
vb3 s3 0 pwl(0 {vdd} 100n {vdd} 100.05n 0 200n 0 200.05n 0 300n 0 300.05n {vdd})
vb2 s2 0 pwl(0 {vdd} 100n {vdd} 100.05n 0 200n 0 200.05n 0 300n 0 300.05n {vdd})
vb1 s1 0 pwl(0 {vdd} 100n {vdd} 100.05n 0 200n 0 200.05n 0 300n 0 300.05n {vdd})
vb0 s0 0 pwl(0 {vdd} 100n {vdd} 100.05n 0 200n 0 200.05n 0 300n 0 300.05n {vdd})
xg4 s4 code4 vdd 0 qmon_gate
xg3 s3 code3 vdd 0 qmon_gate
xg2 s2 code2 vdd 0 qmon_gate
xg1 s1 code1 vdd 0 qmon_gate
xg0 s0 code0 vdd 0 qmon_gate

ven en 0 {vdd}
xladder vddl 0 en vbn code0 code1 code2 code3 code4 refp refn qmon_ladder

* comparator as the load, strobed every 16 ns for its kickback
vstrobe strobe 0 pulse(0 {vdd} 8n 50p 50p 8n 16n)
vinp inp 0 {vdd-0.17}
vinn inn 0 {vdd-0.17}
xcmp vdd 0 inp inn refp refn strobe en out qmon_cmp

.tran 10p 400n 0 50p

.control
set num_threads=1
run
let diff = v(refp) - v(refn)

* tap against code from the steady ends of each code
meas tran v16 avg diff from=90n to=99n
meas tran v15 avg diff from=190n to=199n
meas tran v31 avg diff from=290n to=299n
meas tran v0 avg diff from=390n to=399n
meas tran tap16 avg v(refn) from=90n to=99n
meas tran iladder avg i(vladder) from=390n to=399n
let step = (v31 - v0)/31*1000
let step_low = (v16 - v15)*1000
let mid = v16*1000
let current = -iladder*1e6
echo "ladder: step_mv $&step step_15_16_mv $&step_low code16_mv $&mid tap16_v $&tap16 current_ua $&current"

* error in steps at fixed times after each code change
foreach change 100 200 300
  let final = v15
  if $change = 200
    let final = v31
  end
  if $change = 300
    let final = v0
  end
  foreach wait 5 10 20 40 60
    let when = ($change + $wait)*1e-9
    meas tran now find diff at=$&when
    let error = abs(now - final)*1000/step
    echo "ladder: change_ns $change wait_ns $wait error_steps $&error"
  end
end
.endc
.end
