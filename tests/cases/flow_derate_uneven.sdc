set_timing_derate -early -cell_delay 0.97
set_timing_derate -early -net_delay 0.92
set_timing_derate -late 1.08 ;# nets and cells
