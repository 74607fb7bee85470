# Timing repair after the clock tree

# Read the constraints again, because the output budgets count from the tree's mean arrival
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)

# Estimate the wires again for the new loads
estimate_parasitics -placement

# Repair and legalize
repair_timing_helper
detailed_placement
check_placement -verbose
