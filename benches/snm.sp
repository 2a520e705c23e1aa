Read SNM butterfly, both ports open

* Supplies and open row
vsupply vdd 0 {vdd}
vground vss 0 0
vbitline bl 0 {vdd}
vwordline wl 0 {vdd}

* Swept input shared by both halves
vsweep sweep 0 0

* Halves of one cell, each with its own mismatch draw
xtrue sweep q bl bl wl wl vdd vss rf_bitcell_half
xcomplement sweep q_n bl bl wl wl vdd vss rf_bitcell_half

* Idle whole cell, which brings the half-cell definition into the run
xidle bl bl bl bl 0 0 vdd vss rf_bitcell


.dc vsweep 0 {vdd} 1m

.control
set wr_singlescale
set wr_vecnames
run
wrdata snm_curves.txt v(q) v(q_n) v(vdd)
quit
.endc

.end
