set_timing_derate -early $early_derate
set_timing_derate -late 1.05
