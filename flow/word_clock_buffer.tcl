# Word clock buffer

# Read the synthesised netlist
set platform $::env(FLOW_HOME)/platforms/sky130hd
read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
read_liberty $platform/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog $::env(NETLIST)
link_design eisq_byte

# Move the clock pins behind a buffer, so that the generated clock has a gate of its own to sit on
set divider_net [get_nets clk_word]
set clock_pins {}
foreach pin [get_pins -of_objects $divider_net] {
  if {[get_property $pin direction] == "input" && [get_property $pin is_register_clock]} {
    lappend clock_pins $pin
  }
}
if {[llength $clock_pins] == 0} {
  error "no register clock pins on net clk_word"
}
insert_buffer -net clk_word -load_pins $clock_pins -buffer_cell sky130_fd_sc_hd__clkbuf_4 \
  -buffer_name word_clock_buffer -net_name word_clock

# Drop the index that insert_buffer adds to both names
set block [ord::get_db_block]
set buffer [$block findInst word_clock_buffer1]
[[$buffer findITerm X] getNet] rename word_clock
$buffer rename word_clock_buffer
puts "word_clock_buffer drives [llength $clock_pins] clock pins"

write_verilog $::env(NETLIST)
