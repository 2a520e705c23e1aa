* Slice under test with its bus loads
.include netlist/rf_column.spice
.include netlist/rf_slice.spice

xslice clk rst_n a_ce a_we a_addr0 a_addr1 a_addr2 a_addr3 a_din0 a_din1 a_din2 a_din3
+ b_ce b_addr0 b_addr1 b_addr2 b_addr3
+ a_dout0 a_dout1 a_dout2 a_dout3 b_dout0 b_dout1 b_dout2 b_dout3
+ vdd_row vdd_col vdd_sa vdd_wd vdd_load 0 rf_slice

* 50 fF data bus on every output
xbus_a0 a_dout0 0 cparasitic c=50f
xbus_a1 a_dout1 0 cparasitic c=50f
xbus_a2 a_dout2 0 cparasitic c=50f
xbus_a3 a_dout3 0 cparasitic c=50f
xbus_b0 b_dout0 0 cparasitic c=50f
xbus_b1 b_dout1 0 cparasitic c=50f
xbus_b2 b_dout2 0 cparasitic c=50f
xbus_b3 b_dout3 0 cparasitic c=50f

* input drivers' own supply, not counted
vbench vbench 0 {vdd}

* supply of the stand-in loads, counted once by the power and standby benches
vload vdd_load 0 {vdd}
