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

* Bisect the read current, a negative value sinking bl, over a narrow range first
* Most samples flip within 2 uA, and the wide range is searched only where the
* narrow one ends at a limit. Each run keeps its input at sense enable, so the
* bracket's two ends give the input at the flip without a run of its own.
set range = 2e-6
set steps = 5
set wide = 0
set step = 0
set done = 0
set found = 0
set low = "-$range"
set high = "$range"
set have_low = 0
set have_high = 0
repeat 17
  if $done eq 0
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
    let input_mv = 1000 * (v(blb) - v(blb_n))
    meas tran input_at find input_mv at=0.93n
    let last = length(time) - 1
    let margin = v(xdut.xsa_b.sl_n)[last] - v(xdut.xsa_b.sl)[last]
    if margin gt 0
      set high = "$middle"
      set high_mv = "$&input_at"
      set have_high = 1
    else
      set low = "$middle"
      set low_mv = "$&input_at"
      set have_low = 1
    end

    * Stop with both ends found, or widen the range once
    let next = $step + 1
    set step = "$&next"
    if $step eq $steps
      if $have_low eq 1 and $have_high eq 1
        set found = 1
        set done = 1
      else
        if $wide eq 0
          set wide = 1
          set range = 8e-6
          set steps = 10
          set step = 0
          set low = "-$range"
          set high = "$range"
          set have_low = 0
          set have_high = 0
        else
          set done = 1
        end
      end
    end
  end
end

* Give up where the amplifier never flipped within the wide range
if $found eq 0
  echo "sa_offset: the amplifier does not flip within the input range"
  echo "offset_mv = nan"
  quit
end

* Take the input at the flip between both ends of the bracket, where it is linear in the current
let offset_mv = ($low_mv + $high_mv) / 2
echo "offset_mv = $&offset_mv"
quit
.endc
.end
