* logic through d_cosim around the behavioural loop, shared by the runs of bench logic
* The run deck includes model/nominal.sp ahead of its own parameters, defines the models
* logic_core (d_cosim) and host_stimulus (d_source) with the paths of its run, and drives
* qmon_out from logic_monitor.sp or ties it low.

* reset, reference, host port and vco enable
astimulus [rst_n reference reg_clk reg_wr a3 a2 a1 a0 w7 w6 w5 w4 w3 w2 w1 w0 vco_enable] host_stimulus

* reference through 50 ohm and 1 pF with 100 ps edges
areference [reference] [ref_drive] reference_driver
.model reference_driver dac_bridge(out_low=0 out_high={vsupply} out_undef=0 t_rise=100p t_fall=100p)
rref ref_drive ref 50
cref ref 0 1p

xloop ref band0 band1 band2 park cp_en vco_enable ref_buf fb clk_logic up dn vcp vc1 vctrl loop_model

alogic [rst_n clk_logic ref_buf reg_clk reg_wr a3 a2 a1 a0 w7 w6 w5 w4 w3 w2 w1 w0 qmon_out]
+ [band2 band1 band0 park cp_en qmon_en qmon_chop qmon_exchange c4 c3 c2 c1 c0 qmon_strobe
+ r7 r6 r5 r4 r3 r2 r1 r0 lock cal_fail] logic_core

* filter at the park level, in numbers because ngspice drops an .ic that holds an expression
.ic v(vcp)=0.9 v(vc1)=0.9 v(vctrl)=0.9
.option method=trap
