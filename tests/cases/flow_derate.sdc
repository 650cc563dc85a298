create_clock -name clk_logic -period 16.0 [get_ports clk_logic]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late \
    1.05
