# Timing repair after clock tree synthesis

# Read the SDC again so that the clock is propagated
set ::clock_tree_built 1
source $::env(BIST_SDC_FILE)

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
