# the flow's own repair after the tree is skipped: read the constraints again on the built tree, then repair
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
