Extracted column amplifiers carry a systematic offset
=====================================================

The first drawn column passed DRC and LVS, but neither extracted amplifier
resolved in the column_offset bench, because ``sae`` ran on Metal2 beside
``sl_n`` only (5.7 fF against almost none to ``sl``) and the completion gate
and tristate stacks hung 15 um to 30 um below the latch.

The redraw for the current amplifier netlist places the latch, the
completion gate and both output NAND stacks in one block of rows. The latch
nodes run on the two outer tracks, and ``sae``, ``tail`` and ``done`` run on
the inner tracks. Both amplifiers now resolve at tt. Three layout causes of
offset were found on the way, each from ``signoff sim signoff/column.toml
column_offset --corner tt`` on the extracted column, and fixed in turn.

+-----------------------------------------------+--------------------+
| Layout at tt                                  | Worst offset (mV)  |
+===============================================+====================+
| ``sae`` on the track right of centre          | no resolve, 80-90  |
+-----------------------------------------------+--------------------+
| ``sae`` on the centre track                   | 52 to 61           |
+-----------------------------------------------+--------------------+
| ``bl_n`` track as long as ``bl`` beside tail  | 30.2               |
+-----------------------------------------------+--------------------+

The last 30 mV come from the latch-node wiring alone. With every wire
capacitor of ``sl`` and ``sl_n`` removed from the extracted netlist the
offset falls to 0.9 mV, while removing the bitlines' wire capacitors leaves
29.6 mV. ``sl`` carries about 0.4 fF more than ``sl_n`` (11.25 fF against
10.89 fF on port B), mostly to ``vss`` (3.41 fF against 2.76 fF), and 0.36 fF
added to ``sl_n`` alone brings the offset down to 21 mV. The latch routes
are mirror images by track, not by shape, so the channel routes and strip
extensions of the two nodes differ in length.

The fix still to be made is a latch block whose ``sl`` and ``sl_n`` routes
are mirror images of each other, and less load on both nodes. Each node
still carries about 4.4 fF to the NAND output beside it (``up_n`` or
``dn_n``), which slows the decision at every corner. Until then the
column_offset row fails.
