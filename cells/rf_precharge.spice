* Bitline precharge and equalizer

.subckt rf_precharge bl bl_n pre_n vdd
* pull-ups restore a full-swing bitline of about 15 fF within 1 ns at ss
xpull bl pre_n vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
xpulln bl_n pre_n vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
* equalizer at half the pull-up width, enough to null the pair within the precharge phase
xequal bl pre_n bl_n vdd sg13_lv_pmos w=0.50u l=0.13u ng=1
.ends rf_precharge
