Register-file slice: checkerboard marched to its complement on both ports
.include benches/slice_harness.inc
.include benches/stim/pattern.inc

vrow vdd_row 0 {vdd}
vcol vdd_col 0 {vdd}
vsa vdd_sa 0 {vdd}
vwd vdd_wd 0 {vdd}

.save v(clk) v(a_dout0) v(a_dout1) v(a_dout2) v(a_dout3) v(b_dout0) v(b_dout1) v(b_dout2) v(b_dout3)
* reltol=1e-3 moved no figure of this bench by 2% at tt or ss, and runs in half the time
.option reltol=1e-3 klu
.tran 100p 650n 0 500p

.control
run
set wr_singlescale
set wr_vecnames
wrdata ports.dat v(clk) v(a_dout0) v(a_dout1) v(a_dout2) v(a_dout3) v(b_dout0) v(b_dout1) v(b_dout2) v(b_dout3)
quit
.endc
.end
