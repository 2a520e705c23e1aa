Register-file slice: standby current with the clock stopped low
.include benches/slice_harness.inc
.include benches/stim/leakage.inc

vrow vdd_row 0 {vdd}
vcol vdd_col 0 {vdd}
vsa vdd_sa 0 {vdd}
vwd vdd_wd 0 {vdd}

.save i(vrow) i(vcol) i(vsa) i(vwd)
.tran 1n 300n

* idle current from the transient, after start-up has settled
.meas tran row_current avg i(vrow) from=200n to=300n
.meas tran column_current avg i(vcol) from=200n to=300n
.meas tran amplifier_current avg i(vsa) from=200n to=300n
.meas tran write_current avg i(vwd) from=200n to=300n
.meas tran rows_ua param='-row_current*1e6'
.meas tran columns_ua param='-8*(column_current + amplifier_current + write_current)*1e6'
.meas tran leakage_ua param='rows_ua + columns_ua'

.control
run
quit
.endc
.end
