# Repair after clock tree synthesis

set ::clock_tree_built 1
estimate_parasitics -placement

# Fix hold first, then give setup a bounded effort
repair_timing_helper -hold
repair_timing_helper -setup -max_iterations $::env(SETUP_REPAIR_ITERATIONS)

detailed_placement
check_placement -verbose
estimate_parasitics -placement
