# Repair after the clock tree
# Read the constraints again, so that the port budgets count from the built tree
set ::clock_tree_built 1
source $::env(PEWBAND_SDC)

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose

# Keep met1 for pin access
# Without this the global router puts about half of its wire on met1 over the cell pins, and the detailed
# router starts from 60% more violations. The setting is kept in the block and used by global routing.
set_global_routing_layer_adjustment met1 0.8
