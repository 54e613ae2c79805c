# Timing repair after clock tree synthesis

# Read the constraints again with the tree in place
set ::clock_tree_built 1
source $::env(TX_CONTROL_SDC)

# Repair setup, then hold
repair_timing_helper -setup

# Repair hold even while a setup miss remains, or the resizer leaves every
# hold miss in place. The hold buffers go on input paths with setup to spare.
repair_timing_helper -hold -allow_setup_violations

# Legalise
detailed_placement
check_placement -verbose
