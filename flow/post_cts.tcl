# rf_ctrl after the clock tree

# Size the lat_open driver
# The resizer skips this net as a clock net, though the clock is stopped at the
# AND in the constraints, so the 400 fF of column latches would stay on a
# one-x port buffer.
set lat_driver [get_cells -of_objects [get_pins -of_objects [get_nets lat_open] -filter "direction == output"]]
replace_cell $lat_driver sg13g2_buf_16
estimate_parasitics -placement

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
