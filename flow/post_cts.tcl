# Repair after the clock tree

# Re-read the SDC against the built tree
set ::clock_tree_built 1
source $::env(NOARC_SDC_FILE)

# Repair setup and hold, then legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
