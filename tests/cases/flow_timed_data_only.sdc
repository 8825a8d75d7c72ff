current_design eisq_byte
set_timing_derate -early -data 0.9500
set_timing_derate -late -data 1.0500
