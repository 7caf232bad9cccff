# The port budgets move to the mean clock arrival once the tree is built, so
# timing is repaired here against the SDC read afresh.
set ::clock_tree_built 1
source $::env(ADC_SDC_FILE)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
