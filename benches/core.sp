cadquadclock qvco_core pair, tuning coverage with the coil pi models

.include $ROOT/spice/qvco.spice

* the bias and the output buffers are support cells from their schematics
.include $ROOT/build/netlist/bias_cgm.spice
.include $ROOT/build/netlist/clkbuf.spice

.param band=0 tflat=1.5n tramp=10n
.param lcoil=2n qcoil=10 fcoil=4g ccoil=30f

vdd vdd 0 {vdd}

* control ramp across the window with a short margin at each end
vctl vctrl 0 pwl(0 0.35 {tflat} 0.35 {tflat+tramp} {vdd-0.35})

* band bits, each through a gate's output resistance
vband0 band0_drive 0 {vdd*(band-2*floor(band/2))}
vband1 band1_drive 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2_drive 0 {vdd*floor(band/4)}
rband0 band0_drive band0 2k
rband1 band1_drive band1 2k
rband2 band2_drive band2 2k

* 0.3 pC kicks, Q a quarter period after I, start both tanks near full swing with Q lagging
iki li_n li_p pwl(0 0 100p 0 105p 15m 120p 15m 125p 0)
ikq lq_n lq_p pwl(0 0 160p 0 165p 15m 180p 15m 185p 0)

* coils as pi models, the Q coil 0.2 % above the I coil
lcoil_i li_p coil_i {lcoil}
rcoil_i coil_i li_n {6.2832*fcoil*lcoil/qcoil}
ccoil_ip li_p 0 {ccoil}
ccoil_in li_n 0 {ccoil}
lcoil_q lq_p coil_q {1.002*lcoil}
rcoil_q coil_q lq_n {6.2832*fcoil*1.002*lcoil/qcoil}
ccoil_qp lq_p 0 {ccoil}
ccoil_qn lq_n 0 {ccoil}

xbias vdd 0 vbn vbp bias_cgm
xqvco vdd 0 li_p li_n lq_p lq_n vctrl band0 band1 band2 vbn vbp qvco

* divider input buffers, one on each tank
xdiv_i vdd 0 li_p li_n di_p di_n vbn div_inbuf
xdiv_q vdd 0 lq_p lq_n dq_p dq_n vbn div_inbuf

* buffer loads, the 21 fF mim caps of the divider's q buffer on both
* the halver is not part of this configuration, so the I buffer gets the dummy load in its place
xload_ip di_p 0 sky130_fd_pr__cap_mim_m3_1 W=3.25 L=3.25 MF=1 m=1
xload_in di_n 0 sky130_fd_pr__cap_mim_m3_1 W=3.25 L=3.25 MF=1 m=1
xload_qp dq_p 0 sky130_fd_pr__cap_mim_m3_1 W=3.25 L=3.25 MF=1 m=1
xload_qn dq_n 0 sky130_fd_pr__cap_mim_m3_1 W=3.25 L=3.25 MF=1 m=1

* output buffers, inputs swapped for the complements
xbuf_i vdd 0 li_p li_n ck_i vbn clkbuf
xbuf_ib vdd 0 li_n li_p ck_ib vbn clkbuf
xbuf_q vdd 0 lq_p lq_n ck_q vbn clkbuf
xbuf_qb vdd 0 lq_n lq_p ck_qb vbn clkbuf

* clock distribution
cck_i ck_i 0 120f
cck_ib ck_ib 0 120f
cck_q ck_q 0 120f
cck_qb ck_qb 0 120f

.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach code 0 1 2 3 4 5 6 7
  alterparam band = $code
  reset
  save v(li_p) v(li_n) v(vctrl) i(vctl) v(vdd)
  tran 5p 11.5n 0 5p
  let di = v(li_p) - v(li_n)
  let vctrl = v(vctrl)
  let ictrl = -i(vctl)
  let supply = v(vdd)
  let band = 0*time + $code
  set out = ramp_b{$code}.dat
  wrdata $out di vctrl ictrl supply band
end
.endc
.end
