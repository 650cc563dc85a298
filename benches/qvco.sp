cadquadclock qvco tuning curves, control-port C-V, quadrature start-up and supply pushing

.include $ROOT/spice/qvco.spice
.include $ROOT/spice/divider.spice

.param band=0 start=0 dvdd=0 tflat=1.5n tramp=10n

* tank kicks, start 0 for the ramps, 1 to 7 for the start-up runs and 8 for the pushing runs
* ramps get both tanks near full swing in the right quadrature, so 1.5 ns of start is enough
* starts 5 and 6 kick Q a quarter period before I, so Q leads at first
.param qi={start==0 || start==8 ? 0.3p : start==1 ? 40f : start==2 ? -40f : start==5 ? 0.3p : start==6 ? 40f : start==7 ? 4f : 0}
.param qq={start==0 || start==8 ? 0.3p : start==3 ? 40f : start==4 ? -40f : start==5 ? 0.3p : start==6 ? 40f : start==7 ? 2f : 0}
.param ti={start==5 || start==6 ? 160p : 100p}
.param tq={start==0 || start==8 ? 160p : 100p}
.param lcoil=2n qcoil=10 fcoil=4g ccoil=30f

* supply offset dvdd only for the pushing runs, while vctrl stays at the nominal vdd/2
vdd vdd 0 {vdd+dvdd}

* control voltage ramped across the window with a short margin at each end, or held at vdd/2
vctl vctrl 0 pwl(0 {start ? vdd/2 : 0.35} {tflat} {start ? vdd/2 : 0.35}
+ {tflat+tramp} {start ? vdd/2 : vdd-0.35})

* band bits, each through a gate's output resistance
vband0 band0_drive 0 {(vdd+dvdd)*(band-2*floor(band/2))}
vband1 band1_drive 0 {(vdd+dvdd)*(floor(band/2)-2*floor(band/4))}
vband2 band2_drive 0 {(vdd+dvdd)*floor(band/4)}
rband0 band0_drive band0 2k
rband1 band1_drive band1 2k
rband2 band2_drive band2 2k

* each kick is a 20 ps current pulse across the tank, so qi and qq are the charges it puts there
iki li_n li_p pwl(0 0 {ti} 0 {ti+5p} {qi/20p} {ti+20p} {qi/20p} {ti+25p} 0)
ikq lq_n lq_p pwl(0 0 {tq} 0 {tq+5p} {qq/20p} {tq+20p} {qq/20p} {tq+25p} 0)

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
xdivider vdd 0 li_p li_n lq_p lq_n fb clk_logic vbn divider

* output buffers, inputs swapped for the complements
xbuf_i vdd 0 li_p li_n ck_i vbn clkbuf
xbuf_ib vdd 0 li_n li_p ck_ib vbn clkbuf
xbuf_q vdd 0 lq_p lq_n ck_q vbn clkbuf
xbuf_qb vdd 0 lq_n lq_p ck_qb vbn clkbuf

* clock distribution and logic loads
cck_i ck_i 0 120f
cck_ib ck_ib 0 120f
cck_q ck_q 0 120f
cck_qb ck_qb 0 120f
cclk_logic clk_logic 0 20f

* the converter's weak latch is set, because with its two sides balanced the operating point
* sits on the latch's unstable point and at ff, -40 C both gmin and source stepping failed there
.ic v(xdivider.xconv.ya)=0 v(xdivider.xconv.yb)=1.8

.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* tuning ramps
set choice = -1
set distance = 1e12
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

  * frequency over four cycles at vdd/2, halfway along the ramp, for the start-up band
  let edge_first = -1
  let edge_fifth = -1
  meas tran edge_first when di=0 rise=1 td=6.25n
  meas tran edge_fifth when di=0 rise=5 td=6.25n
  if edge_first > 0
    if edge_fifth > edge_first
      let error = abs(4/(edge_fifth - edge_first) - 4e9)
      if error < $distance
        set choice = $code
        set distance = "$&error"
      end
    end
  end
end
if $choice < 0
  echo "error: no band oscillated at vdd/2"
  quit 1
end
echo "start-up band $choice"

* start-up runs at vdd/2 on that band
* the lead runs are longer because Q must first swing round from leading to lagging, which has taken up to 7 ns at ss
alterparam band = $choice
set stops = ( 9n 6n 6n 6n 14n 14n 10n )
set run = 1
foreach name i_plus i_minus q_plus q_minus lead_full lead_small rest_unequal
  alterparam start = $run
  reset
  save v(li_p) v(li_n) v(lq_p) v(lq_n)
  tran 5p $stops[$run] 0 5p
  let di = v(li_p) - v(li_n)
  let dq = v(lq_p) - v(lq_n)
  let band = 0*time + $choice
  set out = start_{$name}.dat
  wrdata $out di dq band
  let next = $run + 1
  set run = "$&next"
end

* supply pushing at vdd/2 on that band, one run from its own operating point at each supply
* the ladder's decoupling and the varactor gates settle over tens of ns, so the two runs
* are compared over the same early window, where that drift is common to both
alterparam start = 8
set steps = ( -0.025 0.025 )
set run = 1
foreach name minus plus
  alterparam dvdd = $steps[$run]
  reset
  save v(li_p) v(li_n) v(vdd)
  tran 5p 5n 0 5p
  let di = v(li_p) - v(li_n)
  let supply = v(vdd)
  let band = 0*time + $choice
  set out = push_{$name}.dat
  wrdata $out di supply band
  let next = $run + 1
  set run = "$&next"
end
.endc
.end
