# After clock tree synthesis (POST_CTS_TCL, with SKIP_CTS_REPAIR_TIMING = 1): the port
# budgets count from the registers' mean clock arrival, which exists only now, so the SDC is
# read again on the built tree before timing is repaired; then the repair is legalised.
set ::clock_tree_built 1
source $::env(CUNIQ_SEQ_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
