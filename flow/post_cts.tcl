# PORT BUDGETS ON THE BUILT TREE
# The SDC is read again now that the tree exists, so that port delays count from the registers' mean
# clock arrival; the flow's own repair after CTS is skipped (SKIP_CTS_REPAIR_TIMING) and done here.
set ::clock_tree_built 1
source $::env(PRESLA_SEQ_SDC)

# REPAIR
source [file join [file dirname [info script]] padding.tcl]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
