* quadrature monitor on the four clock buffers and the monitor sequencer
* The run deck that includes this one sets logic_period and start_time, defines the d_cosim
* model monitor_logic and drives the four tank nodes. The clocks run through every
* conversion, as on the chip, so the held level and the comparator see them.

vsupply vdd 0 {vdd}
vmonitor vddm 0 {vdd}
xbias vdd 0 vbn vbp bias_cgm

* tanks into the buffer inputs
rtank_ip tank_ip li_p 100
rtank_in tank_in li_n 100
rtank_qp tank_qp lq_p 100
rtank_qn tank_qn lq_n 100

* output buffers, inputs swapped for the complements
xbuf_i vdd 0 li_p li_n ck_i vbn clkbuf
xbuf_ib vdd 0 li_n li_p ck_ib vbn clkbuf
xbuf_q vdd 0 lq_p lq_n ck_q vbn clkbuf
xbuf_qb vdd 0 lq_n lq_p ck_qb vbn clkbuf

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
