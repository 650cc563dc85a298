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
