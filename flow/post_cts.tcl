set ::clock_tree_built 1
read_sdc $::env(CADQUADCLOCK_SDC)
set_propagated_clock [all_clocks]

# the port loads in the SDC are timed only after a fresh estimate
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
