# rf_ctrl after the clock tree

proc signal_driver {net} {
    foreach iterm [$net getITerms] {
        if {[$iterm isOutputSignal]} {
            return $iterm
        }
    }
    return ""
}

# Find the lat_open gate behind its port buffer
set block [ord::get_db_block]
set port_driver [[signal_driver [$block findNet lat_open]] getInst]
set lat_gate [[signal_driver [[$port_driver findITerm A] getNet]] getInst]

# Feed the gate straight from the enable
# The tree builder takes the gate's clock pin for a sink and puts two buffers
# in front of it, which closes the columns' data latches about 0.15 ns later
# at ss, past the data change 0.5 ns after the rising edge. Walk back through
# buffers that drive nothing else and take them out.
foreach pin {A B} {
    set gate_pin [$lat_gate findITerm $pin]
    set net [$gate_pin getNet]
    set dropped {}
    while {1} {
        set driver [signal_driver $net]
        if {$driver eq "" || [llength [$net getITerms]] != 2} {
            break
        }
        set inst [$driver getInst]
        if {![string match sg13g2_buf_* [[$inst getMaster] getName]]} {
            break
        }
        lappend dropped $inst
        set net [[$inst findITerm A] getNet]
    }
    if {$dropped ne ""} {
        $gate_pin disconnect
        $gate_pin connect $net
        foreach inst $dropped {
            set output [[$inst findITerm X] getNet]
            puts "post_cts: removing [$inst getName] in front of [$lat_gate getName]/$pin"
            odb::dbInst_destroy $inst
            if {[llength [$output getITerms]] == 0 && [llength [$output getBTerms]] == 0} {
                odb::dbNet_destroy $output
            }
        }
    }
}

# Size the gate and the lat_open driver
# The resizer skips this net as a clock net, though the clock is stopped at the
# gate in the constraints, so the 400 fF of column latches would stay on a
# one-x port buffer.
replace_cell [get_cells [$lat_gate getName]] sg13g2_and2_2
replace_cell [get_cells [$port_driver getName]] sg13g2_buf_16
estimate_parasitics -placement

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
