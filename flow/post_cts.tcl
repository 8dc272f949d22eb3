# PORT BUDGETS AFTER THE TREE
# The stock repair after CTS runs against the budgets of the ideal clock, so it is skipped and run
# here once the SDC has measured the built tree.
set ::clock_tree_built 1
source $::env(SEGNULL_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
