# Repair after the clock tree

# Reload the constraints with the tree in place
# Port budgets are measured from the propagated tree, so the design's own SDC is read
# again here rather than the copy written before the tree existed.
set ::clock_tree_built 1
source $::env(NOVRLM_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# Repair setup and hold on both corners
repair_timing_helper

# Legalise the repaired cells
detailed_placement
check_placement -verbose
