# port budgets count from the tree's mean arrival, so the SDC is read again now that the tree exists
set ::clock_tree_built 1
read_sdc $::env(PHELDO_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
