# Routed rf_ctrl slack at each corner

set results $::env(RESULTS_DIR)
set lib_dir $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

# Load the routed design
define_corners slow fast
read_liberty -corner slow $lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Print the worst slack of each corner
foreach corner {slow fast} {
    set setup [sta::worst_slack -max -scene $corner]
    set hold [sta::worst_slack -min -scene $corner]
    puts [format "slack %s setup %.4f hold %.4f" $corner $setup $hold]
}

# Count antenna violations on the routed nets
set antenna_nets [check_antennas]
puts "antenna_nets $antenna_nets"

report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
