* quadrature monitor between clock drivers and the monitor sequencer
* The run deck sets logic_period and start_time, defines the d_cosim model monitor_logic
* with the path of its library, and drives in_i, in_ib, in_q and in_qb with the clock
* sources, Q lagging I by 90 deg plus the injected skew.
*
* The clock sources stop, resting high, from 1 ns after each edge that closes the
* monitor's hold until 1 ns before the next track phase, so the successive approximation
* runs without the 4 GHz clocks. With every clock input low the detector output is
* balanced. The coupling of the running clocks into the held level is therefore not
* simulated in this bench.

vsupply vdd 0 {vdd}
vmonitor vddm 0 {vdd}
xbias vdd 0 vbn vbp bias_cgm

* clock driver, sized as the output stage of clkbuf
.subckt qmon_clock_driver in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=14 nf=7 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=36 nf=18 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

xdrive_i in_i ck_i vdd 0 qmon_clock_driver
xdrive_ib in_ib ck_ib vdd 0 qmon_clock_driver
xdrive_q in_q ck_q vdd 0 qmon_clock_driver
xdrive_qb in_qb ck_qb vdd 0 qmon_clock_driver

* clock distribution
cload_i ck_i 0 120f
cload_ib ck_ib 0 120f
cload_q ck_q 0 120f
cload_qb ck_qb 0 120f

* logic clock, reset and start
vclk clk_a 0 pulse(0 1 {logic_period/2} 20p 20p {logic_period/2 - 20p} {logic_period})
vrst rst_a 0 pwl(0 0 {start_time - 2*logic_period} 0 {start_time - 2*logic_period + 20p} 1)
vstart start_a 0 pwl(0 0 {start_time - logic_period/4} 0 {start_time - logic_period/4 + 20p} 1
+ {start_time + 3*logic_period/4} 1 {start_time + 3*logic_period/4 + 20p} 0)
alevels [clk_a rst_a start_a] [clk rst_n start] logic_level
.model logic_level adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)

* comparator output back into the logic
aout [qmon_out] [decision] decision_level
.model decision_level adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

alogic [clk rst_n start decision]
+ [en chop exchange code4 code3 code2 code1 code0 strobe busy
+  c11_4 c11_3 c11_2 c11_1 c11_0 c10_4 c10_3 c10_2 c10_1 c10_0
+  c01_4 c01_3 c01_2 c01_1 c01_0 c00_4 c00_3 c00_2 c00_1 c00_0] monitor_logic

* logic outputs
* Each output drives the monitor through a resistor of a small gate's output
* impedance rather than an inverter pair, which doubled the CPU time.
acontrol [en chop exchange code0 code1 code2 code3 code4 strobe]
+ [en_s chop_s exchange_s code0_s code1_s code2_s code3_s code4_s strobe_s] control_level
.model control_level dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
ren en_s qmon_en 2k
rchop chop_s qmon_chop 2k
rexchange exchange_s qmon_exchange 2k
rcode0 code0_s qmon_code0 2k
rcode1 code1_s qmon_code1 2k
rcode2 code2_s qmon_code2 2k
rcode3 code3_s qmon_code3 2k
rcode4 code4_s qmon_code4 2k
rstrobe strobe_s qmon_strobe 2k

xmonitor vddm 0 ck_i ck_ib ck_q ck_qb vbn vbp qmon_en qmon_chop qmon_exchange
+ qmon_code0 qmon_code1 qmon_code2 qmon_code3 qmon_code4 qmon_strobe qmon_out qmon
