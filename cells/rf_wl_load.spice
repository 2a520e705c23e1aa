* Word-line load of 28 cells

.subckt rf_wl_load near far vdd vss

* Metal3 wire, 96 um at 0.2 um, 42 ohm and 14 fF as a pi
* The kit's Rparasitic is not accepted by signoff, so a silicided poly
* resistor of the same 42 ohm carries the wire resistance.
xwire near far vss rsil w=1u l=4.8u
xcnear near vss cparasitic c=7f
xcfar far vss cparasitic c=7f

* access gates of 28 cells, two per cell
* One device sees bitline and node both high and stays in depletion, the other
* has a low side and inverts, as the two access devices of a real cell do.
xmlow vss far vss vss sg13_lv_nmos w=4.2u l=0.13u ng=28
xmhigh vdd far vdd vss sg13_lv_nmos w=4.2u l=0.13u ng=28

.ends rf_wl_load
