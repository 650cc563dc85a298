cadquadclock bias start-up on a supply ramp

* 1 us ramp from zero, as at power-up
vdd vdd 0 pwl(0 0 1u {vdd})

xbias vdd 0 vbn vbp bias_cgm

* one mirror unit on each output
xmn vdd vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xmp 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
tran 2n 2u
meas tran isupply avg i(vdd) from=1.5u to=2u
meas tran vbn_v avg v(vbn) from=1.5u to=2u
let supply_ua = -1e6*isupply
print supply_ua vbn_v
.endc
.end
