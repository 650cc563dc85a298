set corner $::env(TIMING_CORNER)

read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)

# port delays count from the built tree
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# The SPEF is read again because a set_load given after it is timed wrongly
# until the parasitics are reloaded.
read_spef $::env(TIMING_SPEF)

puts "corner $corner"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# size, without fill, tap and decap cells
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[$master getType] eq "CORE" && ![regexp {__(fill|decap|tapvpwrvgnd|diode)} [$master getName]]} {
    incr cells
  }
}
puts "cells $cells"
puts "flip_flops [llength [all_registers -edge_triggered -cells]]"
report_cell_usage

# power at the flow's default activity
report_power -digits 6

# The derate is measured on the worst register-to-register path of each kind, as
# the ratio of its arrival with the SDC's derate to its arrival without it.
proc register_path_end {kind} {
  set path [lindex [find_timing_paths -path_delay $kind -from [all_registers -clock_pins] \
                      -to [all_registers -data_pins] -group_path_count 1] 0]
  return [get_property [lindex [get_property $path points] end] pin]
}

proc arrival_at {kind pin} {
  set path [lindex [find_timing_paths -path_delay $kind -from [all_registers -clock_pins] -to $pin] 0]
  return [get_property [lindex [get_property $path points] end] arrival]
}

set late_pin [register_path_end max]
set early_pin [register_path_end min]
set late [arrival_at max $late_pin]
set early [arrival_at min $early_pin]
unset_timing_derate
puts "derate late [format %.6f [expr {$late / [arrival_at max $late_pin]}]] at [get_full_name $late_pin]"
puts "derate early [format %.6f [expr {$early / [arrival_at min $early_pin]}]] at [get_full_name $early_pin]"
