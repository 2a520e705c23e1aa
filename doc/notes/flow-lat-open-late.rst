Data-latch clock closing late at ss
===================================

On the first routed netlist that drove lat_open from an sg13g2_buf_16,
``signoff sim signoff/regfile.toml ctrl_close --corner ss`` printed
``lat_open_fall_ns = 0.63311``. The columns' data latches therefore closed
0.13 ns after A_DIN may change (0.5 ns after the rising edge), where the
hand-written rf_ctrl closed them at 0.43 ns.

The tree builder takes the clock pin of the lat_open AND for a sink and put
two sg13g2_buf_4 in front of it, and the AND was an sg13g2_and2_1 driving
the input of the sg13g2_buf_16. ``flow/post_cts.tcl`` now walks back from
the AND through buffers that drive nothing else, takes them out, connects the
AND to the NOR4 output and sizes it to sg13g2_and2_2. The same deck then
printed ``lat_open_fall_ns = 0.43128`` at ss and ``0.1934`` at ff.

The flow does not time this edge, because the clock is stopped at the AND
(see ``flow-lat-open-driver.rst``), so the deck at ss and ff is the check.
