Bitline load inside the drawn column
====================================

In the first drawn column, port B's bitlines crossed the write driver and
port A's amplifier on Metal5 between the Metal5 supply lines and carried
about 33 fF each, against the 12 fF to 15 fF on which the slice was sized.

The redraw puts port B's amplifier directly under the precharges, so port B's
bitlines cross no other block. Port A's bitlines cross port B's amplifier and
the data latch on Metal4, one at each edge of the column (x = 0.2 um and
x = 2.8 um), because at the 0.21 um Metal4 space the pair coupled 18 fF.
The extracted column (``signoff extract signoff/column.toml
rf_column_periphery``) gives these wiring loads.

+---------+-----------------+----------------------------------+
| Bitline | Wiring (fF)     | Of which to its partner (fF)     |
+=========+=================+==================================+
| bla     | 14.7            | 5.5                              |
+---------+-----------------+----------------------------------+
| bla_n   | 18.3            | 5.5                              |
+---------+-----------------+----------------------------------+
| blb     | 5.1             | 2.0                              |
+---------+-----------------+----------------------------------+
| blb_n   | 5.8             | 2.0                              |
+---------+-----------------+----------------------------------+

Port A is still above the estimate, because its bitlines run about 60 um
down the column. A shorter amplifier and write driver would shorten the
pass-through, and the slice benches have not yet been run on this column.
