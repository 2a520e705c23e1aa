.include cells/rf_precharge.spice
.include cells/rf_sense_amp.spice
.include cells/rf_write_driver.spice

* Column periphery
* Precharges, amplifiers and write driver each have their own supply pin, so
* standby current can be split by pin on the extracted cell.

.subckt rf_column_periphery bla bla_n blb blb_n pre_a_n pre_b_n sae_a sae_b we_en lat_open din dout_a dout_b vdd vdd_sa vdd_wd vss
xpre_a bla bla_n pre_a_n vdd rf_precharge
xpre_b blb blb_n pre_b_n vdd rf_precharge
xsa_a bla bla_n sae_a dout_a vdd_sa vss rf_sense_amp
xsa_b blb blb_n sae_b dout_b vdd_sa vss rf_sense_amp
xwrite bla bla_n din lat_open we_en vdd_wd vss rf_write_driver
.ends rf_column_periphery
