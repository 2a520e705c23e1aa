* Current-latch sense amplifier

.subckt rf_sense_amp bl bl_n sae dout vdd vss

* Buffer sense enable for the tail and the latch precharge
xbufn1 sae_n sae vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
xbufp1 sae_n sae vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1
xbufn2 sae_d sae_n vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
xbufp2 sae_d sae_n vdd vdd sg13_lv_pmos w=0.80u l=0.13u ng=1

* Precharge latch nodes, small devices because each node carries only a few gates
xpres sl sae_d vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xpresn sl_n sae_d vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1

* Cross-coupled latch, PMOS at L = 0.3 um for matching and low standby leakage
xlatp sl sl_n vdd vdd sg13_lv_pmos w=0.60u l=0.30u ng=1
xlatpn sl_n sl vdd vdd sg13_lv_pmos w=0.60u l=0.30u ng=1
* NMOS at L = 0.2 um and wide, for fast regeneration
xlatn sl sl_n src vss sg13_lv_nmos w=1.00u l=0.20u ng=1
xlatnn sl_n sl src_n vss sg13_lv_nmos w=1.00u l=0.20u ng=1

* Input pair on the bitlines, long L for matching
xin src bl tail vss sg13_lv_nmos w=0.60u l=0.50u ng=1
xinn src_n bl_n tail vss sg13_lv_nmos w=0.60u l=0.50u ng=1
* Tail switch, wider than the input pair so it does not limit the current
xtail tail sae_d vss vss sg13_lv_nmos w=1.00u l=0.13u ng=1

* Completion gate, skewed by weak long PMOS to trip only below about VDD/4
xdonep done sl vdd vdd sg13_lv_pmos w=0.15u l=0.40u ng=1
xdonepn done sl_n vdd vdd sg13_lv_pmos w=0.15u l=0.40u ng=1
* Symmetric NMOS stacks give both latch nodes the same load
xdonen1 done sl done1 vss sg13_lv_nmos w=0.30u l=0.13u ng=1
xdonen2 done1 sl_n vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
xdonen3 done sl_n done2 vss sg13_lv_nmos w=0.30u l=0.13u ng=1
xdonen4 done2 sl vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1

* Enable the bus with sae AND done, minimum devices
xenp1 en_n sae vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xenp2 en_n done vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xenn1 en_n done en1 vss sg13_lv_nmos w=0.30u l=0.13u ng=1
xenn2 en1 sae vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
xenin en en_n vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
xenip en en_n vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1

* Drive the 50 fF bus through the tristate stacks
xtrip1 trip sl vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1
xtrip2 dout en_n trip vdd sg13_lv_pmos w=1.20u l=0.13u ng=1
xtrin1 dout en trin1 vss sg13_lv_nmos w=1.00u l=0.13u ng=1
xtrin2 trin1 sae trin2 vss sg13_lv_nmos w=1.00u l=0.13u ng=1
xtrin3 trin2 sl vss vss sg13_lv_nmos w=1.00u l=0.13u ng=1

* Dummy tristate, the same gate load on sl_n as the real one puts on sl
xdump1 dump sl_n vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1
xdump2 dout vdd dump vdd sg13_lv_pmos w=1.20u l=0.13u ng=1
xdumn1 dout vss dumn1 vss sg13_lv_nmos w=1.00u l=0.13u ng=1
xdumn2 dumn1 vss dumn2 vss sg13_lv_nmos w=1.00u l=0.13u ng=1
xdumn3 dumn2 sl_n vss vss sg13_lv_nmos w=1.00u l=0.13u ng=1

* Keep the bus, minimum width and long L so that a read overrides it at once
xkeepn1 keep_n dout vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xkeepp1 keep_n dout vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xkeepn2 dout keep_n vss vss sg13_lv_nmos w=0.15u l=0.50u ng=1
xkeepp2 dout keep_n vdd vdd sg13_lv_pmos w=0.15u l=0.50u ng=1

.ends rf_sense_amp
