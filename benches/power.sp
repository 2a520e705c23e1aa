Register-file slice: supply power with both ports reading alternating data
.include benches/slice_harness.inc
.include benches/stim/power.inc

vrow vdd_row 0 {vdd}
vcol vdd_col 0 {vdd}
vsa vdd_sa 0 {vdd}
vwd vdd_wd 0 {vdd}

.save i(vrow) i(vcol) i(vsa) i(vwd) i(vload) v(clk)
.option klu
.tran 50p 90n

* the first two cycles settle the outputs; six whole cycles are averaged
.meas tran row_current avg i(vrow) from=25n to=85n
.meas tran column_current avg i(vcol) from=25n to=85n
.meas tran amplifier_current avg i(vsa) from=25n to=85n
.meas tran write_current avg i(vwd) from=25n to=85n
.meas tran load_current avg i(vload) from=25n to=85n
.meas tran rows_mw param='-row_current*vdd*1e3'
.meas tran columns_mw param='-8*(column_current + amplifier_current + write_current)*vdd*1e3'
* VDD_LOAD feeds the stand-in loads, which already stand for the other 28 columns
.meas tran load_mw param='-load_current*vdd*1e3'
.meas tran power_mw param='rows_mw + columns_mw + load_mw'

.control
run
quit
.endc
.end
