# Timing is repaired here at both corners with the tree in place, because the
# flow's own repair after CTS is skipped (SKIP_CTS_REPAIR_TIMING). The SDC is
# read again under its own name: SDC_FILE is unset by this step.
set ::clock_tree_built 1
read_sdc $::env(AEGNA_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
