Register-file slice: standby current in the worst output and data state
.include benches/slice_harness.inc
.include benches/stim/leakage.inc

vrow vdd_row 0 {vdd}
vcol vdd_col 0 {vdd}
vsa vdd_sa 0 {vdd}
vwd vdd_wd 0 {vdd}

.save i(vrow) i(vcol) i(vsa) i(vwd) i(vload) v(vbench) v(clk)
+ v(xslice.pre_a_n) v(xslice.pre_b_n) v(xslice.sae_a) v(xslice.sae_b)
+ v(xslice.rwla_far) v(xslice.rwlb_far)
+ v(xslice.wla0_far) v(xslice.wla1_far) v(xslice.wla2_far) v(xslice.wla3_far)
+ v(xslice.wla4_far) v(xslice.wla5_far) v(xslice.wla6_far) v(xslice.wla7_far)
+ v(xslice.wla8_far) v(xslice.wla9_far) v(xslice.wla10_far) v(xslice.wla11_far)
+ v(xslice.wla12_far) v(xslice.wla13_far) v(xslice.wla14_far) v(xslice.wla15_far)
+ v(xslice.wlb0_far) v(xslice.wlb1_far) v(xslice.wlb2_far) v(xslice.wlb3_far)
+ v(xslice.wlb4_far) v(xslice.wlb5_far) v(xslice.wlb6_far) v(xslice.wlb7_far)
+ v(xslice.wlb8_far) v(xslice.wlb9_far) v(xslice.wlb10_far) v(xslice.wlb11_far)
+ v(xslice.wlb12_far) v(xslice.wlb13_far) v(xslice.wlb14_far) v(xslice.wlb15_far)
+ v(a_dout0) v(a_dout1) v(a_dout2) v(a_dout3) v(b_dout0) v(b_dout1) v(b_dout2) v(b_dout3)
+ v(a_din0) v(a_din1) v(a_din2) v(a_din3)
+ v(xslice.xcol0.xrow0.q) v(xslice.xcol1.xrow0.q)
* reltol=1e-3 moved no figure of this bench by 2% at tt or ss, and runs in half the time
.option reltol=1e-3 klu
.tran 1n 100n

.control
* Standby states of sequence.standby_states(): the output level and the A_DIN
* level are the two bits of the state number, and the array holds the complement
* of the checkerboard when they differ.
set worst = -1
set errors = 0
foreach state 0 1 2 3
  let out_level = floor($state / 2)
  let din_level = $state - 2 * out_level
  let flip = abs(out_level - din_level)
  alterparam out_level = $&out_level
  alterparam din_level = $&din_level
  alterparam flip = $&flip
  reset
  run
  linearize
  let out_level = floor($state / 2)
  let din_level = $state - 2 * out_level
  let flip = abs(out_level - din_level)

  * Average the second half, long after the reset pulse has settled
  let window = time ge 50e-9
  let span = mean(window)
  let rows = -mean(i(vrow) * window) / span * 1e6
  let cells = -8 * mean(i(vcol) * window) / span * 1e6
  let amplifiers = -8 * mean(i(vsa) * window) / span * 1e6
  let write_drivers = -8 * mean(i(vwd) * window) / span * 1e6
  * VDD_LOAD feeds the stand-in loads, which already stand for the other 28 columns
  let loads = -mean(i(vload) * window) / span * 1e6
  let total = rows + cells + amplifiers + write_drivers + loads

  * Check the standby state at the end of the window
  let last = length(time) - 1
  let supply = v(vbench)[last]
  let low = 0.1 * supply
  let bad = 0
  let bad = bad + (v(clk)[last] gt low)
  let bad = bad + (v(xslice.pre_a_n)[last] gt low) + (v(xslice.pre_b_n)[last] gt low)
  let bad = bad + (v(xslice.sae_a)[last] gt low) + (v(xslice.sae_b)[last] gt low)
  let bad = bad + (v(xslice.rwla_far)[last] gt low) + (v(xslice.rwlb_far)[last] gt low)
  let bad = bad + (v(xslice.wla0_far)[last] gt low) + (v(xslice.wla1_far)[last] gt low)
  let bad = bad + (v(xslice.wla2_far)[last] gt low) + (v(xslice.wla3_far)[last] gt low)
  let bad = bad + (v(xslice.wla4_far)[last] gt low) + (v(xslice.wla5_far)[last] gt low)
  let bad = bad + (v(xslice.wla6_far)[last] gt low) + (v(xslice.wla7_far)[last] gt low)
  let bad = bad + (v(xslice.wla8_far)[last] gt low) + (v(xslice.wla9_far)[last] gt low)
  let bad = bad + (v(xslice.wla10_far)[last] gt low) + (v(xslice.wla11_far)[last] gt low)
  let bad = bad + (v(xslice.wla12_far)[last] gt low) + (v(xslice.wla13_far)[last] gt low)
  let bad = bad + (v(xslice.wla14_far)[last] gt low) + (v(xslice.wla15_far)[last] gt low)
  let bad = bad + (v(xslice.wlb0_far)[last] gt low) + (v(xslice.wlb1_far)[last] gt low)
  let bad = bad + (v(xslice.wlb2_far)[last] gt low) + (v(xslice.wlb3_far)[last] gt low)
  let bad = bad + (v(xslice.wlb4_far)[last] gt low) + (v(xslice.wlb5_far)[last] gt low)
  let bad = bad + (v(xslice.wlb6_far)[last] gt low) + (v(xslice.wlb7_far)[last] gt low)
  let bad = bad + (v(xslice.wlb8_far)[last] gt low) + (v(xslice.wlb9_far)[last] gt low)
  let bad = bad + (v(xslice.wlb10_far)[last] gt low) + (v(xslice.wlb11_far)[last] gt low)
  let bad = bad + (v(xslice.wlb12_far)[last] gt low) + (v(xslice.wlb13_far)[last] gt low)
  let bad = bad + (v(xslice.wlb14_far)[last] gt low) + (v(xslice.wlb15_far)[last] gt low)
  let target = out_level * supply
  let bad = bad + (abs(v(a_dout0)[last] - target) gt low) + (abs(v(a_dout1)[last] - target) gt low)
  let bad = bad + (abs(v(a_dout2)[last] - target) gt low) + (abs(v(a_dout3)[last] - target) gt low)
  let bad = bad + (abs(v(b_dout0)[last] - target) gt low) + (abs(v(b_dout1)[last] - target) gt low)
  let bad = bad + (abs(v(b_dout2)[last] - target) gt low) + (abs(v(b_dout3)[last] - target) gt low)
  let target = din_level * supply
  let bad = bad + (abs(v(a_din0)[last] - target) gt low) + (abs(v(a_din1)[last] - target) gt low)
  let bad = bad + (abs(v(a_din2)[last] - target) gt low) + (abs(v(a_din3)[last] - target) gt low)
  * row 0 holds 0 in bit 0 and 1 in bit 1 before the complement
  let bad = bad + (abs(v(xslice.xcol0.xrow0.q)[last] - flip * supply) gt low)
  let bad = bad + (abs(v(xslice.xcol1.xrow0.q)[last] - (1 - flip) * supply) gt low)
  let errors = $errors + bad
  set errors = "$&errors"
  echo "standby state $state: output $&out_level, A_DIN $&din_level, complement $&flip, $&total uA, $&bad checks failed"

  * Keep the worst state
  if total gt $worst
    set worst = "$&total"
    set worst_rows = "$&rows"
    set worst_cells = "$&cells"
    set worst_amplifiers = "$&amplifiers"
    set worst_write_drivers = "$&write_drivers"
    set worst_loads = "$&loads"
  end
end

echo "rows_ua = $worst_rows"
echo "cells_ua = $worst_cells"
echo "amplifiers_ua = $worst_amplifiers"
echo "write_drivers_ua = $worst_write_drivers"
echo "loads_ua = $worst_loads"
echo "standby_errors = $errors"
* A wrong standby state gives no leakage figure
if $errors eq 0
  echo "leakage_ua = $worst"
else
  echo "leakage_ua = nan"
end
quit
.endc
.end
