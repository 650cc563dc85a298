quadrature monitor testbench: clock input load and supply current in every state, and one decision
* Run from a folder that holds the corner's header.spice and cells.spice, with signoff's
* start-up file (set ngbehavior=hsa) found through SPICE_USERINIT_DIR.
.include header.spice
.include cells.spice
.include ../../build/netlist/qmon_swap.spice
.include ../../build/netlist/qmon_gilbert.spice
.include ../../build/netlist/qmon_rc.spice
.include ../../build/netlist/qmon_ladder.spice
.include ../../build/netlist/qmon_cmp.spice
.include ../../spice/qmon.spice
.option method=trap

.param period=250p edge=30p skew=10
.param enable=1 chop=0 exchange=0 code=16 strobe_at=1

vsupply vdd 0 {vdd}
vmonitor vddm 0 {vdd}
xbias vdd 0 vbn vbp bias_cgm

* clock drivers, the output stage of clkbuf, each with the 120 fF it drives
.subckt qmon_driver in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=14 nf=7 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=36 nf=18 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends
.param phase_q={period*(90 + skew)/360}
vi si 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2 - edge} {period})
vib sib 0 pulse(0 {vdd} 0 {edge} {edge} {period/2 - edge} {period})
vq sq 0 pulse(0 {vdd} {period/2 + phase_q} {edge} {edge} {period/2 - edge} {period})
vqb sqb 0 pulse(0 {vdd} {phase_q} {edge} {edge} {period/2 - edge} {period})
xdi si di vdd 0 qmon_driver
xdib sib dib vdd 0 qmon_driver
xdq sq dq vdd 0 qmon_driver
xdqb sqb dqb vdd 0 qmon_driver
cli di 0 120f
clib dib 0 120f
clq dq 0 120f
clqb dqb 0 120f

* current into each monitor clock input
vsi di ck_i 0
vsib dib ck_ib 0
vsq dq ck_q 0
vsqb dqb ck_qb 0

* controls, static for this bench except the strobe
ven en 0 {enable*vdd}
vchop chopc 0 {chop*vdd}
vexchange exchangec 0 {exchange*vdd}
vc4 code4 0 {vdd*floor(code/16)}
vc3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vc2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vc1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vc0 code0 0 {vdd*(code - 2*floor(code/2))}
vst strobe 0 pulse(0 {vdd*strobe_at} 20n 50p 50p 10n 100n)

* filter preset to the detector output measured at tt for skew 10
.param filt_cm=1.63 filt_diff=40.0m
.ic v(xmon.filt_p)={filt_cm+filt_diff/2} v(xmon.filt_n)={filt_cm-filt_diff/2}

xmon vddm 0 ck_i ck_ib ck_q ck_qb vbn vbp en chopc exchangec
+ code0 code1 code2 code3 code4 strobe out qmon
cout out 0 10f

.tran 1p 3n 0 1p

.control
set num_threads=1
echo "state enable chop exchange cin_i_ff cin_ib_ff cin_q_ff cin_qb_ff imonitor_ua"
foreach state 0 1 2 3 4
  let en_value = 1
  let ch_value = 0
  let ex_value = 0
  if $state = 0
    let en_value = 0
  end
  if $state = 2
    let ex_value = 1
  end
  if $state = 3
    let ch_value = 1
  end
  if $state = 4
    let ch_value = 1
    let ex_value = 1
  end
  alterparam enable = $&en_value
  alterparam chop = $&ch_value
  alterparam exchange = $&ex_value
  alterparam strobe_at = 0
  reset
  tran 1p 3n 0 1p
  let ai = abs(i(vsi))
  let aib = abs(i(vsib))
  let aq = abs(i(vsq))
  let aqb = abs(i(vsqb))
  meas tran qi avg ai from=1n to=3n
  meas tran qib avg aib from=1n to=3n
  meas tran qq avg aq from=1n to=3n
  meas tran qqb avg aqb from=1n to=3n
  meas tran im avg i(vmonitor) from=1n to=3n
  let scale = 250p/(2*1.8)*1e15
  let ci = qi*scale
  let cib = qib*scale
  let cq = qq*scale
  let cqb = qqb*scale
  let imon = -im*1e6
  echo "load $state $&en_value $&ch_value $&ex_value $&ci $&cib $&cq $&cqb $&imon"
  destroy
end

* one conversion step at skew 10 with the filter preset near its settled value
alterparam enable = 1
alterparam chop = 0
alterparam exchange = 0
alterparam strobe_at = 1
foreach trial 26 28
  alterparam code = $trial
  reset
  tran 2p 40n 0 2p
  meas tran vout find v(out) at=35n
  meas tran vfilt find v(xmon.filt_p) at=19n
  meas tran vfiltn find v(xmon.filt_n) at=19n
  meas tran vref find v(xmon.ref_p) at=19n
  meas tran vrefn find v(xmon.ref_n) at=19n
  let dfilt = (vfilt - vfiltn)*1000
  let dref = (vref - vrefn)*1000
  echo "decision code $trial out $&vout input_mv $&dfilt threshold_mv $&dref"
  destroy
end
.endc
.end
