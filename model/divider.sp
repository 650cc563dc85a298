* feedback divider, vco to fb (divide by 32) and clk_logic (divide by 64)

.subckt divider_model out_i fb clk_logic delay=300p delay_logic=100p
aedge [out_i] [edge] divider_edge
afb edge fb divider_32
alogic fb clk_logic divider_2
.model divider_edge adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model divider_32 d_fdiv(div_factor=32 high_cycles=16 i_count=0 rise_delay={delay} fall_delay={delay})
.model divider_2 d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay={delay_logic} fall_delay={delay_logic})
.ends divider_model
