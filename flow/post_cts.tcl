# Read the constraints again with the tree built, then repair at both corners.
set ::clock_tree_built 1
read_sdc $::env(IRITIA_SDC)
repair_timing_helper
detailed_placement
