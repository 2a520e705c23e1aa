* Row decoder, one port

.subckt rf_row_decoder a0 a1 a2 a3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7
+ wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd vss

* address complements
xa0 a0_n a0 vdd vss rf_row_inv
xa1 a1_n a1 vdd vss rf_row_inv
xa2 a2_n a2 vdd vss rf_row_inv
xa3 a3_n a3 vdd vss rf_row_inv

* predecoders, a1 a0 to pa and a3 a2 to pb
xpa0 pa0 a1 a0 vdd vss rf_row_nor2
xpa1 pa1 a1 a0_n vdd vss rf_row_nor2
xpa2 pa2 a1_n a0 vdd vss rf_row_nor2
xpa3 pa3 a1_n a0_n vdd vss rf_row_nor2
xpb0 pb0 a3 a2 vdd vss rf_row_nor2
xpb1 pb1 a3 a2_n vdd vss rf_row_nor2
xpb2 pb2 a3_n a2 vdd vss rf_row_nor2
xpb3 pb3 a3_n a2_n vdd vss rf_row_nor2

* predecode lines along the 16 rows, about 34 um of Metal2 each
xcpa0 pa0 vss cparasitic c=5f
xcpa1 pa1 vss cparasitic c=5f
xcpa2 pa2 vss cparasitic c=5f
xcpa3 pa3 vss cparasitic c=5f
xcpb0 pb0 vss cparasitic c=5f
xcpb1 pb1 vss cparasitic c=5f
xcpb2 pb2 vss cparasitic c=5f
xcpb3 pb3 vss cparasitic c=5f

* enable line along the 17 drivers
xcwl_en wl_en vss cparasitic c=6f

* row select, static while wl_en is low
xs0 sel0 sel0_n pa0 pb0 vdd vss rf_row_select
xs1 sel1 sel1_n pa1 pb0 vdd vss rf_row_select
xs2 sel2 sel2_n pa2 pb0 vdd vss rf_row_select
xs3 sel3 sel3_n pa3 pb0 vdd vss rf_row_select
xs4 sel4 sel4_n pa0 pb1 vdd vss rf_row_select
xs5 sel5 sel5_n pa1 pb1 vdd vss rf_row_select
xs6 sel6 sel6_n pa2 pb1 vdd vss rf_row_select
xs7 sel7 sel7_n pa3 pb1 vdd vss rf_row_select
xs8 sel8 sel8_n pa0 pb2 vdd vss rf_row_select
xs9 sel9 sel9_n pa1 pb2 vdd vss rf_row_select
xs10 sel10 sel10_n pa2 pb2 vdd vss rf_row_select
xs11 sel11 sel11_n pa3 pb2 vdd vss rf_row_select
xs12 sel12 sel12_n pa0 pb3 vdd vss rf_row_select
xs13 sel13 sel13_n pa1 pb3 vdd vss rf_row_select
xs14 sel14 sel14_n pa2 pb3 vdd vss rf_row_select
xs15 sel15 sel15_n pa3 pb3 vdd vss rf_row_select

* word-line drivers
xd0 wl0 sel0 sel0_n wl_en vdd vss rf_wl_driver
xd1 wl1 sel1 sel1_n wl_en vdd vss rf_wl_driver
xd2 wl2 sel2 sel2_n wl_en vdd vss rf_wl_driver
xd3 wl3 sel3 sel3_n wl_en vdd vss rf_wl_driver
xd4 wl4 sel4 sel4_n wl_en vdd vss rf_wl_driver
xd5 wl5 sel5 sel5_n wl_en vdd vss rf_wl_driver
xd6 wl6 sel6 sel6_n wl_en vdd vss rf_wl_driver
xd7 wl7 sel7 sel7_n wl_en vdd vss rf_wl_driver
xd8 wl8 sel8 sel8_n wl_en vdd vss rf_wl_driver
xd9 wl9 sel9 sel9_n wl_en vdd vss rf_wl_driver
xd10 wl10 sel10 sel10_n wl_en vdd vss rf_wl_driver
xd11 wl11 sel11 sel11_n wl_en vdd vss rf_wl_driver
xd12 wl12 sel12 sel12_n wl_en vdd vss rf_wl_driver
xd13 wl13 sel13 sel13_n wl_en vdd vss rf_wl_driver
xd14 wl14 sel14 sel14_n wl_en vdd vss rf_wl_driver
xd15 wl15 sel15 sel15_n wl_en vdd vss rf_wl_driver

* replica driver, always selected
xdr rwl vdd vss wl_en vdd vss rf_wl_driver

.ends rf_row_decoder


.subckt rf_row_inv y a vdd vss
* small devices, PMOS at L = 0.2 um to cut standby leakage
xp y a vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends rf_row_inv


.subckt rf_row_nor2 y a b vdd vss
* stacked PMOS doubled in width, at L = 0.2 um for leakage
xpa mid a vdd vdd sg13_lv_pmos w=0.6u l=0.2u
xpb y b mid vdd sg13_lv_pmos w=0.6u l=0.2u
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends rf_row_nor2


.subckt rf_row_select sel sel_n pa pb vdd vss
* static select of one row, only the transmission gate below is fast
xpa sel_n pa vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xpb sel_n pb vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xna sel_n pa mid vss sg13_lv_nmos w=0.5u l=0.13u
xnb mid pb vss vss sg13_lv_nmos w=0.5u l=0.13u
xpi sel sel_n vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xni sel sel_n vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends rf_row_select


.subckt rf_wl_driver wl sel sel_n wl_en vdd vss

* transmission gate from the enable line
* The word line is driven from wl_en, not from vdd, so no device on it sees a
* drain voltage in standby. wl_en sits on the shared middle diffusions to
* keep its load low. The gate is sized to raise a 30 fF word line
* in about 150 ps.
xpu wl_en sel_n wl vdd sg13_lv_pmos w=3u l=0.13u ng=2
xpn wl_en sel wl vss sg13_lv_nmos w=1.6u l=0.13u ng=2

* hold for unselected rows, small because it only holds the word line low
xpd wl sel_n vss vss sg13_lv_nmos w=0.6u l=0.13u

.ends rf_wl_driver
