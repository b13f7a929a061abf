# Timing repair after the tree

# Read the constraints again now that the tree exists, so that the register
# port's budgets take their reference pin, then repair and legalise.
set ::clock_tree_built 1
source $::env(TX_LOGIC_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
