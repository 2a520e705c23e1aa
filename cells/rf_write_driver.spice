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

* Pull down one bitline through a shared enable device
* Only one data device conducts, so one tail carries the write current and
* halves the gate load on we_en. 1 um pulls a 15 fF bitline low well within
* the write budget.
xdrvn bl_n data tail vss sg13_lv_nmos w=1.00u l=0.13u ng=1
xdrv bl data_n tail vss sg13_lv_nmos w=1.00u l=0.13u ng=1
xwe tail we_en vss vss sg13_lv_nmos w=1.00u l=0.13u ng=1

* Invert write enable for the hold stacks, minimum PMOS because only the
* falling edge is timed
xwenn we_n we_en vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
xwenp we_n we_en vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1

* Hold the undriven bitline at VDD while we_en is high
* Without it the open cell discharges the bitline that must stay high and
* the new '1' node ends well short of VDD. Each 1 um stack matches the
* precharge pull-up and outdrives the cell's 0.15 um access device.
xholdd hold data_n vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
xholdw bl we_n hold vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
xholddn hold_n data vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
xholdwn bl_n we_n hold_n vdd sg13_lv_pmos w=1.00u l=0.13u ng=1

.ends rf_write_driver
