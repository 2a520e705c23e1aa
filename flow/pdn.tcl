# Supply grid of a small block

# supply nets
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS

# Metal1 rails and Metal4 straps
# The block sits inside the register file, which brings the supply on Metal4,
# so the stock TopMetal rings and straps are left out (they need a 54 um core).
define_pdn_grid -name grid -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid grid -layer Metal4 -width 1.2 -pitch 15.0 -offset 3.0
add_pdn_connect -grid grid -layers {Metal1 Metal4}
