* Control-line load of 28 columns

.subckt rf_column_load sae_a sae_b pre_a_n pre_b_n we_en lat_open vdd vss

* wire across 28 columns, 84 um of Metal3
xcwsa sae_a vss cparasitic c=12f
xcwsb sae_b vss cparasitic c=12f
xcwpa pre_a_n vss cparasitic c=12f
xcwpb pre_b_n vss cparasitic c=12f
xcwwe we_en vss cparasitic c=12f
xcwlo lat_open vss cparasitic c=12f

* precharge gates, 2.5u of PMOS a column
xpa vdd pre_a_n vdd vdd sg13_lv_pmos w=70u l=0.13u ng=28
xpb vdd pre_b_n vdd vdd sg13_lv_pmos w=70u l=0.13u ng=28

* sense enable, 1.6u NMOS and 0.9u PMOS a column
xsan vss sae_a vss vss sg13_lv_nmos w=44.8u l=0.13u ng=28
xsap vdd sae_a vdd vdd sg13_lv_pmos w=25.2u l=0.13u ng=28
xsbn vss sae_b vss vss sg13_lv_nmos w=44.8u l=0.13u ng=28
xsbp vdd sae_b vdd vdd sg13_lv_pmos w=25.2u l=0.13u ng=28

* write enable, two 1u pull-down gates a column
xwe vss we_en vss vss sg13_lv_nmos w=56u l=0.13u ng=28

* data-latch clock, 0.3u of each type a column
xlon vss lat_open vss vss sg13_lv_nmos w=8.4u l=0.13u ng=28
xlop vdd lat_open vdd vdd sg13_lv_pmos w=8.4u l=0.13u ng=28

.ends rf_column_load
