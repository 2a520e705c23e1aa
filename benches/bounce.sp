Register-file slice: preloaded reads on both ports with a square wave on the supply
.include benches/slice_harness.inc
.include benches/stim/bounce.inc

* VDD plus a 100 mV peak-to-peak 100 MHz square, behind 2 ohms
.param bounce_amp=0 bounce_fall=0
vsup vsup 0 {vdd}
vbounce vsup_bounced vsup pulse({bounce_amp} {-bounce_amp} {bounce_fall} 200p 200p 4.8n 10n)
rsup vsup_bounced vmacro 2

* row and column supplies taken behind the resistor
vrow vmacro vdd_row 0
vcol vmacro vdd_col 0
vsa vmacro vdd_sa 0
vwd vmacro vdd_wd 0

* the other 28 columns draw seven times the slice's column current
fcolumns vmacro 0 vcol 7
famplifiers vmacro 0 vsa 7
fwrite vmacro 0 vwd 7

.save v(clk) v(xslice.sae_b) v(vbench) v(vmacro)
+ v(a_dout0) v(a_dout1) v(a_dout2) v(a_dout3) v(b_dout0) v(b_dout1) v(b_dout2) v(b_dout3)

* reltol=2e-3 moved no figure of this bench by 2% at tt or ss against 1e-3
.option reltol=2e-3 klu
.control
* find port B's sense-enable time in the first cycle, with a clean supply
tran 20p 14n
let half = v(vbench)[0] / 2
meas tran clock_edge when v(clk)=$&half rise=1
meas tran sense_edge when v(xslice.sae_b)=$&half rise=1
let fall_start = sense_edge - 100p

* put the square's falling edge on that time in every cycle
alterparam bounce_amp = 0.05
alterparam bounce_fall = $&fall_start
reset
tran 50p 160n 0 200p
meas tran supply_min min v(vmacro) from=5n to=159n
meas tran supply_max max v(vmacro) from=5n to=159n
set wr_singlescale
set wr_vecnames
wrdata ports.dat v(clk) v(a_dout0) v(a_dout1) v(a_dout2) v(a_dout3) v(b_dout0) v(b_dout1) v(b_dout2) v(b_dout3)
quit
.endc
.end
