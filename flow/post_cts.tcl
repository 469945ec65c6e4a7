# After the clock tree of islant_ctrl's flow (flow/config.mk, POST_CTS_TCL, with
# SKIP_CTS_REPAIR_TIMING = 1, `signoff help closing`): the SDC read again with the tree built (it then
# propagates the clock), timing repaired at both corners, the cells legalised again.
set ::clock_tree_built 1
read_sdc $::env(ISLANT_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
