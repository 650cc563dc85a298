cadquadclock logic through d_cosim, smoke deck

* run from the project root after make logic-cosim. park and band2 must rise
* when the bias wait ends, about 1.1 us in, and trial select (address 5)
* must read back the 6 written to it, which catches a reversed bus

vrst rst_n 0 pwl(0 0 50n 0 51n 1.8)
vclk clk_logic 0 pulse(0 1.8 0 0.2n 0.2n 7.8n 16n)
vref ref_buf 0 pulse(0 1.8 3n 0.2n 0.2n 3.8n 8n)
vreg reg_clk 0 pulse(0 1.8 1n 0.2n 0.2n 24.8n 50n)
vwr reg_wr 0 pwl(0 0 275n 0 276n 1.8 325n 1.8 326n 0)
vaddr address 0 pwl(0 0 275n 0 276n 1.8)
vdata data 0 pwl(0 0 275n 0 276n 1.8 325n 1.8 326n 0)
vlow low 0 0

ain [rst_n clk_logic ref_buf reg_clk reg_wr low address low address
+ low low low low low data data low low]
+ [d_rst_n d_clk_logic d_ref_buf d_reg_clk d_reg_wr d_a3 d_a2 d_a1 d_a0
+ d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 d_qmon_out] to_digital
.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)

alogic [d_rst_n d_clk_logic d_ref_buf d_reg_clk d_reg_wr d_a3 d_a2 d_a1 d_a0
+ d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 d_qmon_out]
+ [d_band2 d_band1 d_band0 d_park d_cp_en d_qmon_en d_qmon_chop d_qmon_exchange
+ d_c4 d_c3 d_c2 d_c1 d_c0 d_qmon_strobe d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0
+ d_lock d_cal_fail] null logic_model
.model logic_model d_cosim simulation="build/logic/cadquadclock_logic_cosim.so"

aout [d_band2 d_park d_cp_en d_r3 d_r2 d_r1 d_r0] [band2 park cp_en r3 r2 r1 r0] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)

.control
set num_threads=1
tran 1n 1.5u
meas tran park_rise when v(park)=0.9 rise=1
meas tran band2_rise when v(band2)=0.9 rise=1
meas tran cp_en_max max v(cp_en)
meas tran readback_3 find v(r3) at=600n
meas tran readback_2 find v(r2) at=600n
meas tran readback_1 find v(r1) at=600n
meas tran readback_0 find v(r0) at=600n
.endc
.end
