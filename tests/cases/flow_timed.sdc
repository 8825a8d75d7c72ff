###############################################################################
# Created by write_sdc
###############################################################################
current_design eisq_byte
create_clock -name clk_ser -period 4.0000 [get_ports {clk_ser}]
set_timing_derate -early 0.9600 -cell_delay
set_timing_derate -late 1.0500 -cell_delay
set_timing_derate -early 0.9500 -net_delay
set_timing_derate -late 1.0700 -net_delay
