current_design eisq_byte
set_timing_derate -early 0.9300
set_timing_derate -late 1.0500
