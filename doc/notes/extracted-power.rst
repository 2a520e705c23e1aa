Read power on the extracted column
==================================

With the drawn column in the slice, read power at tt rose from 1.05 mW on the
schematic to 1.94 mW, against the 1.6 mW limit (``signoff sim
signoff/regfile.toml power --corner tt``, with the column-load model carrying
the drawn column's control-line wiring). The amplifier supply current of the
slice's eight amplifiers went from 68.5 uA to 126.5 uA, the row supply from
0.28 mW to 0.49 mW, the precharge current from 11.7 uA to 19.5 uA and the
write-driver current from 0.35 uA to 4.6 uA.

The cause is the wiring of the drawn column, 154 um tall. Each amplifier's
latch nodes, completion node and NAND outputs carry 8 to 11 fF of wiring and
switch on every read, against a few femtofarads of gates. The sense-enable
line carries 17 fF in every column and so about 0.5 pF across 28 more
columns. Port A's bitlines carry 13 to 16 fF inside the column, and the
data-latch clock's inverter drives 8.9 fF in every cycle.

The fix is a compacted column, with the amplifier's devices placed side by
side so that its internal tracks and the control lines inside the column
become short. Until then the row is on the list of open items with its
figure.
