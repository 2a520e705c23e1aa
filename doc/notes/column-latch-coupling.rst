Systematic offset of the extracted amplifiers
=============================================

The first drawn column passed DRC and LVS, but neither extracted amplifier
resolved in the column_offset bench, because ``sae`` ran on Metal2 beside
``sl_n`` only (5.7 fF against almost none to ``sl``) and the completion gate
and tristate stacks hung 15 um to 30 um below the latch.

The redraw places the latch, the completion gate and both output NAND stacks
in one block of rows, with the latch nodes on the two outer tracks
(x = 0.27 um and 2.73 um). The first extracted redraw still had a large
systematic offset. Each step below was measured with ``signoff sim
signoff/column.toml column_offset --corner tt``.

+---------------------------------------------------------+-------------------+
| Layout                                                  | Worst offset (mV) |
+=========================================================+===================+
| ``sae`` on the track right of centre                    | no resolve        |
+---------------------------------------------------------+-------------------+
| ``sae`` on the centre track                             | 52 to 61          |
+---------------------------------------------------------+-------------------+
| ``bl_n`` track as long as ``bl`` beside ``tail``        | 30.2              |
+---------------------------------------------------------+-------------------+
| both latch tracks with the same ends                    | 22.2              |
+---------------------------------------------------------+-------------------+
| tail gate out on both sides, latch reset's ``sae`` in   | 2.0               |
| the far lane of its channel                             |                   |
+---------------------------------------------------------+-------------------+

The cause of the last 20 mV was found by deleting groups of wire capacitors
from a copy of the extracted netlist. Without the wiring of ``sl`` and
``sl_n`` the offset was 0.9 mV, and without only their coupling to ``sae``
it was 5 mV, although ``sae`` then carried just 0.42 fF to ``sl`` against
0.27 fF to ``sl_n``. The rising sense enable is the one edge that arrives
while the latch decides, so a few tenths of a femtofarad on it matter more
than the static load. Two Metal1 runs of ``sae`` lay along ``sl`` alone, one
under the reset stack's ``sl`` strip and one above the completion gate's
``sl`` contact. Both now reach the two nodes alike (0.25 fF and 0.29 fF).

The supply lines stay on Metal5 at x = 1.25 um to 2.75 um. Moving them
0.4 um to the left took 0.6 fF off ``bla_n`` but moved port A's offset to
-7.3 mV at tt, so that change was not kept.

``signoff run signoff/column.toml`` now gives these offsets on the extracted
column.

+--------+-------------+-------------+
| Corner | Port A (mV) | Port B (mV) |
+========+=============+=============+
| tt     | 0.22        | 1.68        |
+--------+-------------+-------------+
| ss     | -2.09       | -0.79       |
+--------+-------------+-------------+
| ff     | -2.12       | 0.90        |
+--------+-------------+-------------+
| sf     | -1.34       | 0.45        |
+--------+-------------+-------------+
| fs     | 0.01        | 1.74        |
+--------+-------------+-------------+

Each latch node still carries about 11 fF of wiring, against a few
femtofarads of gates, and about 4.5 fF of it is the NAND output track beside
it (``up_n`` beside ``sl_n``, ``dn_n`` beside ``sl``). That slows the
decision at every corner, and the slice's access bench has not yet been run
on this column. The floorplan is in doc/rf_column_periphery.png, drawn by
``make layout-png``.
