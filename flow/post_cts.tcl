# ==============================================================================
# post_cts.tcl: port budgets on the built tree, then repair
# ==============================================================================

# The SDC is read again once the tree exists, so the port budgets count from
# the registers' mean clock arrival.
set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)

repair_timing_helper
detailed_placement
check_placement -verbose
