current_design cadquadclock_logic

set clk_logic_period 16.0
set ref_buf_period 8.0
set reg_clk_period 20.0

# clocks
create_clock -name clk_logic -period $clk_logic_period [get_ports clk_logic]
create_clock -name ref_buf -period $ref_buf_period [get_ports ref_buf]
create_clock -name reg_clk -period $reg_clk_period [get_ports reg_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port delays from the mean clock arrival
source /opt/signoff/sdc.tcl

set register_inputs [get_ports {reg_wr reg_addr[*] reg_wdata[*]}]
set register_outputs [get_ports {reg_rdata[*] lock cal_fail}]
set analog_outputs [get_ports {band[*] park cp_en qmon_en qmon_chop qmon_exchange qmon_code[*] qmon_strobe}]

set register_clock [at_mean_arrival reg_clk]
set_input_delay {*}$register_clock -max [expr {0.2 * $reg_clk_period}] $register_inputs
set_input_delay {*}$register_clock -min 0.0 $register_inputs
set_output_delay {*}$register_clock -max [expr {0.2 * $reg_clk_period}] $register_outputs
set_output_delay {*}$register_clock -min 0.0 $register_outputs

set logic_clock [at_mean_arrival clk_logic]
set_output_delay {*}$logic_clock -max [expr {0.2 * $clk_logic_period}] $analog_outputs
set_output_delay {*}$logic_clock -min 0.0 $analog_outputs

# The three clocks are asynchronous. Clock groups would drop every bound, so
# each crossing is held instead to one ref_buf period with clock latency
# ignored, and its hold check is removed. The Gray count needs that bound, and
# the other crossings have two destination cycles or more.
set crossing_bound $ref_buf_period

set logic_stages [get_cells {commands.synchronizer.stage* window_count.gray_synchronizer.stage* status.acknowledge_synchronizer.stage*}]
set register_stages [get_cells {registers.status_synchronizer.stage* status.request_synchronizer.stage* clock_watchdog.heartbeat_synchronizer.stage*}]
set status_copy [get_cells {status.destination_data*}]

# command and status handshake into clk_logic
set_max_delay -ignore_clock_latency $crossing_bound -from [get_clocks reg_clk] -to $logic_stages
set_false_path -hold -from [get_clocks reg_clk] -to $logic_stages

# gray count into clk_logic
set_max_delay -ignore_clock_latency $crossing_bound -from [get_clocks ref_buf] -to $logic_stages
set_false_path -hold -from [get_clocks ref_buf] -to $logic_stages

# lock, heartbeat and request into reg_clk
set_max_delay -ignore_clock_latency $crossing_bound -from [get_clocks clk_logic] -to $register_stages
set_false_path -hold -from [get_clocks clk_logic] -to $register_stages

# held status word, copied two reg_clk cycles after it settles
set_max_delay -ignore_clock_latency $crossing_bound -from [get_clocks clk_logic] -to $status_copy
set_false_path -hold -from [get_clocks clk_logic] -to $status_copy

# rst_n and qmon_out are asynchronous and reach only synchronisers. The input
# delay just gives them a launch clock, and the bound below replaces it.
set asynchronous_inputs [get_ports {rst_n qmon_out}]
set_input_delay 0.0 -clock clk_logic $asynchronous_inputs
set_max_delay -ignore_clock_latency $crossing_bound -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
