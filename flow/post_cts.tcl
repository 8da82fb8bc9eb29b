# REPAIR AFTER THE TREE
# SDC_FILE is no longer set at this step, so the constraints come in under a name of their own.
set ::clock_tree_built 1
read_sdc $::env(TEST_CTRL_SDC)
repair_timing_helper
detailed_placement
