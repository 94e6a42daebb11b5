# ------------------------------------------------------------------------------------------
# post_cts.tcl  Constraints again on the built tree, then timing repair
# ------------------------------------------------------------------------------------------
# The SDC measures the registers' mean clock arrival for its port budgets only once the tree
# is built, so the flow's own repair after the tree is skipped (SKIP_CTS_REPAIR_TIMING) and
# runs here after the SDC is read again. The flow drops SDC_FILE by this step.
set ::clock_tree_built 1
read_sdc $::env(HURDLE_SDC_FILE)
estimate_parasitics -placement

# Repair
repair_timing_helper
detailed_placement
check_placement -verbose
