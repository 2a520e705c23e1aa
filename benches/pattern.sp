Register-file slice: checkerboard marched to its complement on both ports
.include benches/slice_harness.inc
.include benches/stim/pattern.inc

vrow vdd_row 0 {vdd}
vcol vdd_col 0 {vdd}
vsa vdd_sa 0 {vdd}
vwd vdd_wd 0 {vdd}

.save v(clk) v(a_dout0) v(a_dout1) v(a_dout2) v(a_dout3) v(b_dout0) v(b_dout1) v(b_dout2) v(b_dout3)
* reltol=2e-3 gave the error counts of 1e-3 at tt and ss in 17% less CPU time,
* and 5e-3 stopped on a time step too small
.option reltol=2e-3 klu
.tran 100p 640n 0 500p

.control
run
set wr_singlescale
set wr_vecnames
wrdata ports.dat v(clk) v(a_dout0) v(a_dout1) v(a_dout2) v(a_dout3) v(b_dout0) v(b_dout1) v(b_dout2) v(b_dout3)
quit
.endc
.end
