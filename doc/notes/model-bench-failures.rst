Model bench: failures met while it was built
============================================

Each failure below was seen with ``signoff sim signoff/regfile.toml model
--corner CORNER`` at the corner named, and is mended in the committed bench.

Bitline capacitance below zero
------------------------------

The first path run stopped with "Timestep too small" at 69 ps, with bitlines
at -1,100 V. The array's share of the bitline was taken as the column's
capacitance less the bare periphery's, but the column figure came from the
lighter of the two ports (port B, 14.9 fF) and the periphery figure from port
A (16.3 fF), so the capacitor came out at -1.5 fF. Each port now has its own
pair of figures (24.6 and 16.3 fF on port A, 14.9 and 6.5 fF on port B at
tt), and the bench fails when a column is lighter than its bare periphery.

Resolution time that fell as the split fell
-------------------------------------------

With port B's bitlines at one, two, four and eight times the array's share,
the splits at sense enable ran from 190 to 790 mV and the time from sense
enable to the completion gate stayed between 509 and 578 ps with no trend, so
the fit gave a resolution constant of -13 ps at tt. At these splits the
amplifier waits for the tail, which follows the 360 ps edge of sense enable,
and not for regeneration. The scales are now 1, 4, 16 and 64, which reach
splits of a few tens of millivolts, and the fit gives 33 ps at tt and 60 ps at
ss.

Write lost on a heavy bitline
-----------------------------

At ss, port B's bit 3 read the old value, because the 64-times bitline of
port A's column 3 could not be pulled low by the write driver within the
cycle. Only port B's bitlines are scaled now, and port A's stay at the
array's share so that every column is written before it is read.

Capture latches that did not reopen
-----------------------------------

At ss, with 2 ns of CLK low after the write, the read cycle did not start:
write enable falls 1.37 ns after CLK at ss, and the capture latches reopen
only after that, so ``a_we_q`` was still high at the next edge. The path run
now keeps CLK low for 5 ns, as at 100 MHz.

Data latch that flipped too late to be timed
--------------------------------------------

The delay from A_DIN to the column's data latch was first taken from an edge
0.5 ns after the latch opened, but at ss the minimum-width latch needs about
1.4 ns to leave the state that it starts in, so the timed edge was lost in
that change. The data now moves about 2.3 ns after the latch opens and 1.5 ns
before the clock edge.

Hold violation hidden by the next change
----------------------------------------

In the model, port A's input timing was checked at sense enable against the
last change of each input. A change inside the hold window followed by a
legal change 0.5 ns after the edge was then missed, and the logic bench's
hold case read good data. The model now checks at the edge and again when
the hold window closes.
