* Clock generator, one port

.subckt rf_clock_gen clk ce we rwl pre_n wl_en we_en rd_en vdd vss

* cycle start, low while clk and ce are high
xp1a go_n clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xp1b go_n ce vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn1a go_n clk n1 vss sg13_lv_nmos w=5u l=0.13u ng=2
xn1b n1 ce vss vss sg13_lv_nmos w=5u l=0.13u ng=2

* replica sense
* The weak pull-up moves the threshold below VDD/2, so precharge returns only
* once the replica far end is well down.
xp2 rwl_n rwl vdd vdd sg13_lv_pmos w=0.6u l=0.2u
xn2 rwl_n rwl vss vss sg13_lv_nmos w=1u l=0.13u

* precharge off while go or the replica word line is high
* The wide pull-up drives 32 columns of precharge gates, about 100 fF.
xp3a pre_n go_n vdd vdd sg13_lv_pmos w=20u l=0.2u ng=10
xp3b pre_n rwl_n vdd vdd sg13_lv_pmos w=1u l=0.2u
xn3a pre_n go_n n3 vss sg13_lv_nmos w=4u l=0.13u ng=2
xn3b n3 rwl_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* go, true polarity
xp4 go go_n vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2
xn4 go go_n vss vss sg13_lv_nmos w=1.5u l=0.13u

* sense precharge off, high threshold
* The narrow NMOS moves the trip point well above VDD/2, and the two stages
* add a fixed delay, so the word line waits for pre_n to settle at the far
* column and not only for its midpoint here.
xp11 pre_off_n pre_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xn11 pre_off_n pre_n vss vss sg13_lv_nmos w=0.8u l=0.13u
xp12 pre_off pre_off_n vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2
xn12 pre_off pre_off_n vss vss sg13_lv_nmos w=1u l=0.13u

* word-line enable, held back until precharge is off
* The 24 um driver feeds the selected word line through its transmission gate.
xp5a wl_en_n go vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xp5b wl_en_n pre_off vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xn5a wl_en_n pre_off n5 vss sg13_lv_nmos w=8u l=0.13u ng=4
xn5b n5 go vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xp6 wl_en wl_en_n vdd vdd sg13_lv_pmos w=24u l=0.2u ng=12
xn6 wl_en wl_en_n vss vss sg13_lv_nmos w=8u l=0.13u ng=4

* write enable, held back by pre_n alone, so it leads the word line
* The driver raises about 55 fF of tail gates and wire across 32 columns.
xp7a we_en_n go vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp7b we_en_n pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp7c we_en_n we vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn7a we_en_n pre_n n7a vss sg13_lv_nmos w=4u l=0.13u ng=2
xn7b n7a go n7b vss sg13_lv_nmos w=4u l=0.13u ng=2
xn7c n7b we vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xp8 we_en we_en_n vdd vdd sg13_lv_pmos w=12u l=0.2u ng=6
xn8 we_en we_en_n vss vss sg13_lv_nmos w=2u l=0.13u

* read enable
xp9 ce_n ce vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xn9 ce_n ce vss vss sg13_lv_nmos w=0.3u l=0.13u
xp10a n10 ce_n vdd vdd sg13_lv_pmos w=0.6u l=0.2u
xp10b rd_en we n10 vdd sg13_lv_pmos w=0.6u l=0.2u
xn10a rd_en ce_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xn10b rd_en we vss vss sg13_lv_nmos w=0.3u l=0.13u

.ends rf_clock_gen
