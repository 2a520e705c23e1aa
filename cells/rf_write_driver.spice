* Port A write driver with data latch

.subckt rf_write_driver bl bl_n din lat_open we_en vdd vss

* Invert latch clock
* The whole data latch uses minimum devices, which leak least in standby
xclkn lat_open_n lat_open vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xclkp lat_open_n lat_open vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1

* Input clocked inverter
xinp1 inp din vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xinp2 store_n lat_open_n inp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xinn2 store_n lat_open inn vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xinn1 inn din vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* Forward inverter
xfwdn data store_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xfwdp data store_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1

* Feedback clocked inverter
xfbp1 fbp data vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xfbp2 store_n lat_open fbp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xfbn2 store_n lat_open_n fbn vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xfbn1 fbn data vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* Data inverter
xdatn data_n data vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xdatp data_n data vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1

* Pull-down stacks, 1 um to pull a 15 fF bitline low well within the write budget
xwen bl_n we_en pdn vss sg13_lv_nmos w=1.00u l=0.13u ng=1
xdrvn pdn data vss vss sg13_lv_nmos w=1.00u l=0.13u ng=1
xwe bl we_en pd vss sg13_lv_nmos w=1.00u l=0.13u ng=1
xdrv pd data_n vss vss sg13_lv_nmos w=1.00u l=0.13u ng=1

.ends rf_write_driver
