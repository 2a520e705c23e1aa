Capture latches held open by the column's data-latch clock
==========================================================

Once the column-load model carried the drawn column's own wiring, the access
bench at ss read 15 bits wrong. In the second cycle the word line of row 15
opened at 0.78 ns and closed at 1.73 ns, and the word line of row 14, the
next cycle's address, opened at 1.55 ns. The address had passed the capture
latches after it changed, 0.5 ns after the rising edge of CLK.

One ``sg13g2_buf_4`` drove both the 11 capture latches and the data-latch
clock ``lat_open`` of all 32 columns. The columns add about 400 fF of gates
and wiring (6.1 fF of wiring a column in the drawn layout), so at ss the
latch enable fell too late to close the capture latches before the inputs
moved.

The capture latches now have their own ``sg13g2_buf_4``, and ``lat_open``
is driven by an ``sg13g2_buf_8`` from the same NOR gate, so the columns'
load no longer delays the capture. The failure was seen with ``signoff sim
signoff/regfile.toml access --corner ss`` on the extracted column.
