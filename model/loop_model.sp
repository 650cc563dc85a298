* closed loop of the behavioural blocks
* Parameters come from model/nominal.sp or from the fitted set that scripts/model_loop.py writes,
* and qvco.osdi must be loaded (pre_osdi or the osdi command) before the deck is parsed.
* Digital nodes: band0 band1 band2 park cp_en vco_enable in, ref_buf fb clk_logic up dn out.
* ref is the analog reference, and vcp vc1 vctrl are the filter nodes.

.include pfd.sp
.include pump.sp
.include filter.sp
.include park.sp
.include qvco.sp
.include divider.sp

.subckt loop_model ref band0 band1 band2 park cp_en vco_enable ref_buf fb clk_logic up dn vcp vc1 vctrl

aref [ref] [ref_buf] loop_input
.model loop_input adc_bridge(in_low={vsupply/2} in_high={vsupply/2} rise_delay=1p fall_delay=1p)

xpfd ref_buf fb up dn pfd_model clk_delay={pfd_clk_delay} reset_pulse={pfd_reset_pulse}

xpump up dn cp_en vcp pump_model vsupply={vsupply} vmid={pump_vmid} vlow={pump_vlow} vhigh={pump_vhigh}
+ edge={pump_edge} iup0={pump_iup0} iup1={pump_iup1} iup2={pump_iup2} idn0={pump_idn0} idn1={pump_idn1} idn2={pump_idn2}

xfilter vcp vc1 vctrl filter_model r1={filter_r1} c1={filter_c1} c2={filter_c2} r3={filter_r3} cctrl={filter_cctrl}

xpark park vctrl vc1 park_model vpark={park_v} rctrl={park_rctrl} rc1={park_rc1}

alevel [band0 band1 band2 vco_enable] [band0_a band1_a band2_a enable_a] loop_level
.model loop_level dac_bridge(out_low=0 out_high={vsupply} out_undef=0 t_rise=10p t_fall=10p)

xvco vctrl band0_a band1_a band2_a enable_a out_i out_q qvco_model fnorm={vco_fnorm}
+ y0={vco_y0} yband={vco_yband} yv1={vco_yv1} yv2={vco_yv2} yv3={vco_yv3} yv4={vco_yv4}
+ c0={vco_c0} cband={vco_cband} c1={vco_c1} c2={vco_c2} c3={vco_c3} c4={vco_c4}
+ vmid={vco_vmid} vmin={vco_vmin} vmax={vco_vmax} vth={vsupply/2}

xdivider out_i fb clk_logic divider_model delay={divider_delay} delay_logic={divider_delay_logic}

.ends loop_model
