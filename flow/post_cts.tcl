# ----------------------------------------------------------------------------
# post_cts.tcl   Port budgets and timing repair on the built tree
# ----------------------------------------------------------------------------

# The port delays count from the tree's mean arrival, so the constraints are
# read again now that the tree exists, and timing is repaired against them.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
