# Timing repair after the clock tree

# Read the constraints again now that the tree is built, so that port delays take a
# reference pin at the mean clock arrival.
set ::clock_tree_built 1
read_sdc $::env(LNA_CTRL_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
