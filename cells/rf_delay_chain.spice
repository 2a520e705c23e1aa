* Sense-enable delay chain

.subckt rf_delay_chain rwl rd_en sae vdd vss

* slow stage, four replica read paths on a replica bitline
* Each path is a cell's access device on the replica word line over its
* pull-down, with read enable as the pull-down gate, so this edge follows
* the cell current across corners. The wire model stands in for the bitline
* wire and follows the cap corner.
xp1a rbl rwl vdd vdd sg13_lv_pmos w=1u l=0.13u
xp1b rbl rd_en vdd vdd sg13_lv_pmos w=1u l=0.13u
xn1a rbl rwl n1 vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xn1b n1 rd_en vss vss sg13_lv_nmos w=2u l=0.13u ng=4
xc1 rbl vss cparasitic c=20f

* detect the replica bitline, strong PMOS so it trips after a few hundred mV
xp2 n2 rbl vdd vdd sg13_lv_pmos w=2u l=0.2u
xn2 n2 rbl vss vss sg13_lv_nmos w=0.3u l=0.13u

* fast NMOS edge into the driver gate
xp3 sae_n n2 vdd vdd sg13_lv_pmos w=1u l=0.2u
xn3 sae_n n2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* sae driver for 32 columns, about 120 fF of gates and wire
xp4 sae sae_n vdd vdd sg13_lv_pmos w=24u l=0.2u ng=12
xn4 sae sae_n vss vss sg13_lv_nmos w=6u l=0.13u ng=4

.ends rf_delay_chain
