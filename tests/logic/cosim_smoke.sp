cadquadclock logic through d_cosim, smoke deck

* run from the project root after make logic-cosim; park and band2 must rise
* when the bias wait ends, about 1.1 us in

vrst rst_n 0 pwl(0 0 50n 0 51n 1.8)
vclk clk_logic 0 pulse(0 1.8 0 0.2n 0.2n 7.8n 16n)
vref ref_buf 0 pulse(0 1.8 3n 0.2n 0.2n 3.8n 8n)
vreg reg_clk 0 pulse(0 1.8 1n 0.2n 0.2n 24.8n 50n)
vlow low 0 0

ain [rst_n clk_logic ref_buf reg_clk low low low low low low low low low low low low low low]
+ [d_rst_n d_clk_logic d_ref_buf d_reg_clk d_reg_wr d_a3 d_a2 d_a1 d_a0
+ d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 d_qmon_out] to_digital
.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)

alogic [d_rst_n d_clk_logic d_ref_buf d_reg_clk d_reg_wr d_a3 d_a2 d_a1 d_a0
+ d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 d_qmon_out]
+ [d_band2 d_band1 d_band0 d_park d_cp_en d_qmon_en d_qmon_chop d_qmon_exchange
+ d_c4 d_c3 d_c2 d_c1 d_c0 d_qmon_strobe d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0
+ d_lock d_cal_fail] null logic_model
.model logic_model d_cosim simulation="build/logic/cadquadclock_logic_cosim.so"

aout [d_band2 d_park d_cp_en] [band2 park cp_en] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)

.control
set num_threads=1
tran 1n 1.5u
meas tran park_rise when v(park)=0.9 rise=1
meas tran band2_rise when v(band2)=0.9 rise=1
meas tran cp_en_max max v(cp_en)
.endc
.end
