quadrature monitor filter testbench: 8 GHz ripple and settling after a chop or exchange change
* Run from a folder that holds the corner's header.spice and cells.spice, with signoff's
* start-up file (set ngbehavior=hsa) found through SPICE_USERINIT_DIR.
* The detector is replaced by its Thevenin source, its output swing behind its own two load units.
* The code lines are tied low, so the hold stays open and the filter tracks throughout.
.include header.spice
.include ../../build/netlist/qmon_rc.spice
.option method=trap

* detector current 80 uA and 3.35 mV/deg (bench qmon at tt), 16 deg before and after the change, 3.20 mV ladder step
.param swing=0.32 slope=3.35m skew=16 cm={vdd-swing/2}
.param level={slope*skew/2}

vsupply vdd 0 {vdd}

* ripple run, the XOR output at quadrature
vrp tp 0 pulse({vdd} {vdd-swing} 0 15p 15p {62.5p-15p} 125p)
vrn tn 0 pulse({vdd-swing} {vdd} 0 15p 15p {62.5p-15p} 125p)
xrp1 tp mp vdd sky130_fd_pr__res_high_po W=1 L=5 mult=1 m=1
xrp2 mp detp vdd sky130_fd_pr__res_high_po W=1 L=5 mult=1 m=1
xrn1 tn mn vdd sky130_fd_pr__res_high_po W=1 L=5 mult=1 m=1
xrn2 mn detn vdd sky130_fd_pr__res_high_po W=1 L=5 mult=1 m=1
xfilter vdd 0 0 0 0 0 0 detp detn filtp filtn qmon_rc
.ic v(filtp)={cm} v(filtn)={cm}

* settling run, the average output reverses at 20 ns
vsp sp 0 pwl(0 {cm+level} 20n {cm+level} 21n {cm-level})
vsn sn 0 pwl(0 {cm-level} 20n {cm-level} 21n {cm+level})
xsp1 sp msp vdd sky130_fd_pr__res_high_po W=1 L=5 mult=1 m=1
xsp2 msp sdetp vdd sky130_fd_pr__res_high_po W=1 L=5 mult=1 m=1
xsn1 sn msn vdd sky130_fd_pr__res_high_po W=1 L=5 mult=1 m=1
xsn2 msn sdetn vdd sky130_fd_pr__res_high_po W=1 L=5 mult=1 m=1
xsettle vdd 0 0 0 0 0 0 sdetp sdetn sfiltp sfiltn qmon_rc

.tran 0.5p 300n 0 5p

.control
set num_threads=1
run
let ripple = v(filtp) - v(filtn)
let output = v(sfiltp) - v(sfiltn)
meas tran rmax max ripple from=250n to=300n
meas tran rmin min ripple from=250n to=300n
meas tran final avg output from=250n to=300n
let rpp = (rmax - rmin)*1e6
let rsteps = (rmax - rmin)/3.20e-3
echo "filter: ripple_uv_pp $&rpp ripple_steps $&rsteps"
let stepv = 3.20e-3
let target = final + stepv/10
meas tran t01 when output=$&target fall=last
let target = final + stepv/2
meas tran t05 when output=$&target fall=last
let s01 = (t01 - 20n)*1e9
let s05 = (t05 - 20n)*1e9
let finalmv = final*1000
echo "filter: final_mv $&finalmv settle_half_step_ns $&s05 settle_tenth_step_ns $&s01"
.endc
.end
