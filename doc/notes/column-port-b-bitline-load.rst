Bitline load inside the drawn column
====================================

In the first drawn column, port B's bitlines crossed the write driver and
port A's amplifier on Metal5 between the Metal5 supply lines and carried
about 33 fF each, against the 12 fF to 15 fF on which the slice was sized.

The redraw puts port B's amplifier directly under the precharges, so port B's
bitlines cross no other block. Port A's bitlines leave Metal2 between the two
precharges and run on Metal4 at the two edges of the column (x = 0.2 um and
x = 2.8 um) past port B's amplifier and the write driver, down to their own
amplifier. The write driver's hold and pull-down strips reach them through
via stacks at the edges. Run side by side at the 0.21 um Metal4 space, the
pair had coupled 18 fF. The extracted column (``signoff extract
signoff/column.toml rf_column_periphery``) gives these wiring loads.

+---------+-------------+---------------------------+
| Bitline | Wiring (fF) | Of which to partner (fF)  |
+=========+=============+===========================+
| bla     | 13.4        | 3.4                       |
+---------+-------------+---------------------------+
| bla_n   | 15.8        | 3.4                       |
+---------+-------------+---------------------------+
| blb     | 5.0         | 2.0                       |
+---------+-------------+---------------------------+
| blb_n   | 5.6         | 2.0                       |
+---------+-------------+---------------------------+

``bla_n`` is at the top of the range because its Metal4 line runs under the
``vdd`` supply line for about 90 um. Port A's split at sense enable is the
smallest for that reason (293 mV at tt and 85 C, column-read-speed.rst).
Moving the Metal5 supply lines 0.2 um to the left took nothing off ``bla_n``
and moved port A's offset to -4.5 mV, so the lines stay where they are.
