quadrature monitor detector testbench: swap cells and Gilbert cell against skew
* Run from a folder that holds the corner's header.spice and cells.spice, with signoff's
* start-up file (set ngbehavior=hsa) found through SPICE_USERINIT_DIR.
.include header.spice
.include cells.spice
.include ../../build/netlist/qmon_swap.spice
.include ../../build/netlist/qmon_gilbert.spice
.option method=trap

.param period=250p edge=30p skew=0
* fall moves the falling edge of ck_q alone, in degrees, for the falling-edge response
.param fall=0
.param chop=0 exchange=0

vsupply vdd 0 {vdd}
vmonitor vddm 0 {vdd}
xbias vdd 0 vbn vbp bias_cgm

* clock drivers, the output stage of clkbuf
.subckt qmon_driver in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=14 nf=7 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=36 nf=18 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

* sources half a period ahead, the drivers invert
.param phase_q={period*(90 + skew)/360}
.param dfall={period*fall/360}
vi si 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2 - edge} {period})
vib sib 0 pulse(0 {vdd} 0 {edge} {edge} {period/2 - edge} {period})
vq sq 0 pulse(0 {vdd} {period/2 + phase_q + dfall} {edge} {edge} {period/2 - edge - dfall} {period})
vqb sqb 0 pulse(0 {vdd} {phase_q} {edge} {edge} {period/2 - edge} {period})
xdi si ck_i vdd 0 qmon_driver
xdib sib ck_ib vdd 0 qmon_driver
xdq sq ck_q vdd 0 qmon_driver
xdqb sqb ck_qb vdd 0 qmon_driver
cli ck_i 0 120f
clib ck_ib 0 120f
clq ck_q 0 120f
clqb ck_qb 0 120f

* controls
ven en 0 {vdd}
vchop chopc 0 {chop*vdd}
vexchange exchangec 0 {exchange*vdd}

* monitor front end as wired in qmon
xdirect_i vddm 0 ck_i ck_ib chopc enable_direct p_p p_n qmon_swap
xdirect_q vddm 0 ck_q ck_qb 0 enable_direct r_p r_n qmon_swap
xexchange_i vddm 0 ck_i ck_ib chopc enable_exchange r_p r_n qmon_swap
xexchange_q vddm 0 ck_q ck_qb 0 enable_exchange p_p p_n qmon_swap
xgilbert vddm 0 p_p p_n r_p r_n en exchangec vbn det_p det_n enable_direct enable_exchange qmon_gilbert

* filter input, the resistor ends seen at 8 GHz
cfp det_p 0 5f
cfn det_n 0 5f

.tran 1p 3n 0 1p

.control
set num_threads=1
echo "chop exchange skew_deg vdet_mv imonitor_ua"
foreach state 0 1 2 3
  let chopvalue = floor($state/2)
  let exchangevalue = $state - 2*chopvalue
  foreach angle -20 -15 -10 -5 0 5 10 15 20
    alterparam chop = $&chopvalue
    alterparam exchange = $&exchangevalue
    alterparam skew = $angle
    reset
    run
    meas tran vp avg v(det_p) from=1n to=3n
    meas tran vn avg v(det_n) from=1n to=3n
    meas tran isup avg i(vmonitor) from=1n to=3n
    let vdet = (vp - vn)*1000
    let imon = -isup*1e6
    echo "result $&chopvalue $&exchangevalue $angle $&vdet $&imon"
    destroy
  end
end
* the falling edge of ck_q alone 10 degrees late, no skew; the response in degrees is this
* output's mean over the four states (with the chop's sign) over the slope of the sweep above
echo "chop exchange fall_deg vdet_mv"
alterparam skew = 0
alterparam fall = 10
foreach state 0 1 2 3
  let chopvalue = floor($state/2)
  let exchangevalue = $state - 2*chopvalue
  alterparam chop = $&chopvalue
  alterparam exchange = $&exchangevalue
  reset
  run
  meas tran vp avg v(det_p) from=1n to=3n
  meas tran vn avg v(det_n) from=1n to=3n
  let vdet = (vp - vn)*1000
  echo "falling $&chopvalue $&exchangevalue 10 $&vdet"
  destroy
end
.endc
.end
