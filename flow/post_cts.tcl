# Repair after the clock tree
# SDC_FILE is unset at this step, so the flow script passes the SDC as SEQUENCER_SDC.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
