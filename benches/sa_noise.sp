Sense-amplifier input pair, input-referred noise estimate

* Input pair and tail at their sizes in rf_sense_amp
* The latch is left out because it has no stable operating point while it
* decides, so the estimate covers the input pair and tail that integrate the
* bitline difference until the latch regenerates.
xin src bl tail 0 sg13_lv_nmos w=0.60u l=0.50u ng=1
xinn src_n bl_n tail 0 sg13_lv_nmos w=0.60u l=0.50u ng=1
xtail tail sae 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1

* Bitlines 100 mV below the rail, drains at the latch sources' level
vbl bl 0 dc {vdd-0.1} ac 1
vbln bl_n 0 dc {vdd-0.1}
vsae sae 0 {vdd}
vsrc src 0 0.2
vsrcn src_n 0 0.2

* Differential drain current as a voltage, 1 mV per uA
bout out 0 v=1e3*(i(vsrc)-i(vsrcn))

* Noise bandwidth of a 200 ps integration, 1 / (2 x 200 ps)
.noise v(out) vbl dec 20 1meg 2.5g

.control
run
setplot noise2
let noise_mv = 1e3 * inoise_total
echo "noise_mv = $&noise_mv"
quit
.endc
.end
