# Byte logic on sky130hd

export DESIGN_NAME = eisq_byte
export DESIGN_NICKNAME = eisq_byte
export PLATFORM = sky130hd

export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES = $(addprefix $(PROJECT_ROOT)/rtl/,eisq_pkg.sv eisq_byte.sv eisq_regs.sv eisq_sequencer.sv eisq_search.sv \
  eisq_point.sv eisq_read.sv eisq_prbs.sv eisq_ser.sv eisq_checker.sv eisq_count.sv zq_loop.sv)
export SDC_FILE = $(PROJECT_ROOT)/flow/eisq_byte.sdc
export SYNTH_HDL_FRONTEND = slang

# Leave adders to ABC, because the kit's ripple map puts ten full adders in series on the error count
export ADDER_MAP_FILE :=

# Give ABC the word period, because the SDC holds no plain "-period" line it could parse and all
# but the 16:8 stages and the divider run on the word clock
export ABC_CLOCK_PERIOD_IN_PS = 8000

# Timing corners
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Repair aims at 0.3 ns of setup slack with the placement and global-route parasitics, because
# detailed routing took back about 0.3 ns at the slow corner (-0.25 ns from +0.05 ns)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.3

# Repair after the clock trees on every failing endpoint, with the SDC read again (POST_CTS_TCL)
# and the stock repair inside clock tree synthesis skipped, then once more after global routing
# with its parasitics, and the stock last-gasp pass last.
export TNS_END_PERCENT = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
# SDC_FILE is unset by the time POST_CTS_TCL runs, so the SDC is passed again under this name
export EISQ_SDC = $(SDC_FILE)
export SETUP_REPAIR_ITERATIONS = 300

# Floorplan and placement: 30 % of the core in cells and a placement density of 0.40, so that the
# router finishes in few iterations; at 33 % and 0.45 the logic with the pair rating kept 80
# spacing violations at the die's edge after eleven iterations. run.sh sets NUM_CORES.
# Timing-driven global placement (the flow's default), because on this sparse core the wires of
# the high-fanout selects set the slow corner's setup slack when placement ignores timing
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.40
export GPL_TIMING_DRIVEN = 1

# Extraction rules for timing the routed block at each corner
PDK_OPENLANE = $(PDK_ROOT)/sky130A/libs.tech/openlane
export SLOW_RCX_RULES = $(PDK_OPENLANE)/rules.openrcx.sky130A.max.calibre
export FAST_RCX_RULES = $(PDK_OPENLANE)/rules.openrcx.sky130A.min.calibre
