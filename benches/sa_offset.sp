sense amplifier offset
.param ipos=0
.param ineg=0

* Supplies
vcol vdd 0 {vdd}
vbench vbench 0 {vdd}

* Periphery under test
xdut bla bla_n blb blb_n pre_a_n pre_b_n sae_a sae_b we_en lat_open din dout_a dout_b vdd vdd vdd 0 rf_column_periphery

* Bitline wire, with the pair coupling and the supply tracks beside each pair
xwirea bla 0 cparasitic c=3f
xwirean bla_n 0 cparasitic c=3f
xwireb blb 0 cparasitic c=3f
xwirebn blb_n 0 cparasitic c=3f
xpaira bla bla_n cparasitic c=1.5f
xpairb blb blb_n cparasitic c=1.5f
xtracka bla vdd cparasitic c=1.5f
xtrackan bla_n 0 cparasitic c=1.5f
xtrackb blb 0 cparasitic c=1.5f
xtrackbn blb_n vdd cparasitic c=1.5f

* Access drains of 16 cells on each bitline
xcella bla 0 vdd 0 sg13_lv_nmos w=2.4u l=0.13u ng=16
xcellan bla_n 0 vdd 0 sg13_lv_nmos w=2.4u l=0.13u ng=16
xcellb blb 0 vdd 0 sg13_lv_nmos w=2.4u l=0.13u ng=16
xcellbn blb_n 0 vdd 0 sg13_lv_nmos w=2.4u l=0.13u ng=16

* Bus loads
xbusa dout_a 0 cparasitic c=50f
xbusb dout_b 0 cparasitic c=50f

* Precharge and sense enable, each net loaded with the other columns' share
vpre pre_src 0 pulse(0 {vdd} 0.3n 80p 80p 2n 4n)
xpre1 pre_mid pre_src vbench 0 sg13g2_inv_1
xpre2 pre_b_n pre_mid vbench 0 sg13g2_inv_4
xprel pre_b_n 0 cparasitic c=80f
vsae sae_src 0 pulse(0 {vdd} 0.95n 80p 80p 2n 4n)
xsae1 sae_mid sae_src vbench 0 sg13g2_inv_1
xsae2 sae_b sae_mid vbench 0 sg13g2_inv_4
xsael sae_b 0 cparasitic c=100f

* Port A idle, write off, latch closed
vhigh high 0 {vdd}
xprea pre_a_n high vbench 0 sg13g2_inv_1
xsaea sae_a high vbench 0 sg13g2_inv_1
xwe we_en high vbench 0 sg13g2_inv_1
xlat lat_open high vbench 0 sg13g2_inv_1
xdin din high vbench 0 sg13g2_inv_1

* Read current, stopped before sense enable so the input holds still while the latch decides
ibn blb_n 0 pwl(0 0 0.4n 0 0.42n {ipos} 0.88n {ipos} 0.9n 0)
ib blb 0 pwl(0 0 0.4n 0 0.42n {ineg} 0.88n {ineg} 0.9n 0)

.ic v(xdut.xwrite.store_n)=1.2 v(dout_a)=0 v(dout_b)=0

.tran 5p 1.8n

.control
set wr_singlescale
set wr_vecnames

set range = 8e-6

* Bisect the read current, a negative value sinking bl
set low = "-$range"
set high = "$range"
repeat 10
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  if $middle ge 0
    alterparam ipos = $middle
    alterparam ineg = 0
  else
    let sink = -$middle
    alterparam ipos = 0
    alterparam ineg = $&sink
  end
  reset
  run
  let last = length(time) - 1
  let margin = v(xdut.xsa_b.sl_n)[last] - v(xdut.xsa_b.sl)[last]
  if margin gt 0
    set high = "$middle"
  else
    set low = "$middle"
  end
end

* Give up where the search ends at a limit of the range, because the amplifier never flipped
let middle = ($low + $high) / 2
if abs(middle) gt 0.99 * $range
  echo "sa_offset: the amplifier does not flip within the input range"
  echo "offset_mv = nan"
  quit
end

* Measure the input at the flip
if middle ge 0
  alterparam ipos = $&middle
  alterparam ineg = 0
else
  let sink = -middle
  alterparam ipos = 0
  alterparam ineg = $&sink
end
reset
run
let input_mv = 1000 * (v(blb) - v(blb_n))
meas tran offset_mv find input_mv at=0.93n
quit
.endc
.end
