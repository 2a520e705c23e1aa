lat_open left on a one-x buffer
===============================

The first routed netlist drove lat_open, the columns' data-latch clock with
about 400 fF, from the sg13g2_buf_1 that the flow puts at every output port.
It finished with a max-capacitance and two max-slew violations (2.5 ns edges
at the slow corner) that no repair step touched, because the clock reaches
lat_open through the AND with a_we. The resizer skips clock nets, and the
tree builder found no sink on that net (CTS-0041).

The constraints stop the clock at that AND (``set_sense -stop_propagation``)
and give lat_open a 0.3 ns transition limit, and ``flow/post_cts.tcl``
sizes its driver to sg13g2_buf_16 before timing repair. The electrical
violations are gone in the finish report. Its closing edge is then no
longer a clock edge in the flow, so ``benches/ctrl_close.sp`` measures it
in ngspice.

An output delay that held lat_open to the falling edge of CLK gave
-0.47 ns of setup slack on the path from a_we, because that path crosses the
large driver. The data latches only need lat_open high before the rising
edge, so the output delay now asks for it 1 ns before that edge.
