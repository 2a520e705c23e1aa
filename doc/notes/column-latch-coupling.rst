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

Lifting the long runs to Metal3 (column-read-speed.rst) showed how much the
latch depends on its neighbours being alike. Each step below was measured
with ``signoff sim signoff/column.toml column_offset``.

+---------------------------------------------------------+-------------------+
| Layout                                                  | Worst offset (mV) |
+=========================================================+===================+
| ``up_n`` and ``dn_n`` on Metal3 beside the latch        | 5.4 at tt,        |
|                                                         | 12.2 at ff        |
+---------------------------------------------------------+-------------------+
| as above, with ``done`` and the supply tracks on Metal3 | 16.6 at tt        |
+---------------------------------------------------------+-------------------+
| ``sl`` and ``sl_n`` on Metal3, ``up_n`` and ``dn_n``    | 4.2 at ff         |
| kept on Metal2                                          |                   |
+---------------------------------------------------------+-------------------+
| as above, with ``dn_n`` on Metal3 below the latch and   | 3.1 at ss         |
| ``sae`` on Metal3 down to the well tie                  |                   |
+---------------------------------------------------------+-------------------+

With ``up_n`` and ``dn_n`` off Metal2, ``sl_n`` saw ``done`` two tracks away
(1.55 fF) while ``sl`` saw a quiet supply track, and ``sae_d`` reached ``sl``
alone in the reset rows. ``done`` rises while the latch still decides, so the
offset followed. With ``done`` and the supplies lifted as well, ``sae`` lost
its shielding tracks and reached ``sl`` and ``sl_n`` with 0.78 fF and 0.99 fF.
Keep ``up_n`` and ``dn_n`` on Metal2 beside the latch tracks.

``signoff run signoff/column.toml`` now gives these offsets on the extracted
column, with the 1.0 um tail.

+--------+-------------+-------------+
| Corner | Port A (mV) | Port B (mV) |
+========+=============+=============+
| tt     | -1.40       | 0.18        |
+--------+-------------+-------------+
| ss     | -2.91       | -1.77       |
+--------+-------------+-------------+
| ff     | -1.53       | 0.91        |
+--------+-------------+-------------+
| sf     | -2.46       | -0.62       |
+--------+-------------+-------------+
| fs     | -0.75       | 0.61        |
+--------+-------------+-------------+

Each latch node now carries about 9 fF of wiring, of which about 1.6 fF is
the NAND output track beside it. The floorplan is in
doc/rf_column_periphery.png, drawn by ``make layout-png``.
