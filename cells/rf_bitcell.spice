* 8T dual-port bit cell

* Half cell: one inverter and its two access devices
.subckt rf_bitcell_half in out bla blb wla wlb vdd vss
* L above minimum cuts the PMOS off current, and 0.22u rather than 0.26u buys 9 mV of read SNM at ff
xpullup out in vdd vdd sg13_lv_pmos w=0.15u l=0.22u ng=1
* 3.3 access widths, because both access devices pull on the low node when both ports read one row
xpulldown out in vss vss sg13_lv_nmos w=0.50u l=0.13u ng=1
* minimum access devices at minimum L, since NMOS off current rises with L
xaccessa bla wla out vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xaccessb blb wlb out vss sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends rf_bitcell_half

.subckt rf_bitcell bla bla_n blb blb_n wla wlb vdd vss
xtrue q_n q bla blb wla wlb vdd vss rf_bitcell_half
xcomplement q q_n bla_n blb_n wla wlb vdd vss rf_bitcell_half
.ends rf_bitcell
