Layout failures met while compacting the amplifier
==================================================

The compaction placed some of the amplifier's narrow rows side by side (the
second attempt in the note on read power). It was not kept in the drawn
column, because it took the offset row to within 0.4 mV of its limit for
3.5% less read power. Each failure below showed in
``signoff run signoff/column.toml --only drc,lvs`` or in the full
``signoff run signoff/column.toml``.

Notch between riser pads
------------------------

With the output NAND PMOS stacks in one row, the ``sl_n`` gate contact of
the pull-up stack landed 0.89 um above the top strip of the latch reset. Both
points sit under the Metal3 riser of ``sl_n``, so each got its own Metal2
landing pad, and the two pads were 0.17 um apart. DRC reported M2.b, which
also counts a notch inside one net, and the script's own spacing check did
not see it because it skips shapes of the same net. The riser now fills
Metal2 between two landing pads that are less than 1 um apart.

Two contacts on one gate net
----------------------------

The ``done`` gates of the two NAND PMOS stacks come out towards the middle
of the row, and their poly contacts ended 0.31 um apart, centre to centre.
The poly between them was joined, but the contacts were 0.15 um apart
(Cnt.b). The right-hand gate now runs on poly to the left-hand contact, so
the pair has one contact.

Vias drawn twice with an offset
-------------------------------

Two rows that stand side by side can differ in height by 10 nm when their
devices differ in L. The second buffer PMOS and the ``dn_n`` inverter PMOS
both took their ``vdd`` strip to the same track, and the two Via1 cuts
overlapped with a 10 nm offset. DRC saw one cut that was not 0.19 um square
(V1.a). The lower end of the ``sae`` riser and the buffer's gate contact
gave the same fault on Via2 (V2.a). The inverter's ``vdd`` strip now reaches
the track on Metal1 without a via of its own, and the riser ends exactly at
the contact.

Offset moved by the extraction of the latch nodes
-------------------------------------------------

Splitting the latch reset into two mirrored two-finger stacks passed DRC and
LVS, but the offset row failed. ``signoff sim signoff/column.toml
column_offset --corner tt,ss,ff,sf,fs`` gave 14.2 mV to 37.4 mV, port B
being the worst, against 10 mV.

The extracted netlist puts the whole diffusion area of each latch node onto
one of its dummy devices (about 2.7 um2 and 34 um of perimeter, next to
0.1 um2 to 0.5 um2 on every other device). Each latch node has an NMOS dummy
in the latch NMOS rows and a PMOS dummy in the latch PMOS row, and which of
them receives the area follows the order of the flattened extraction, not
anything that the layout script sets. With the split reset, port B's ``sl``
went onto the PMOS dummy and ``sl_n`` onto the NMOS dummy, so the two nodes
were modelled with different junctions. Moving rows by a few tens of
nanometres did not change the choice, and changing which rows exist did.

The table gives, for each step, the kind of dummy that carries each latch
node's area and the worst offset from the same command.

+----------------------------------------------+-------------+-------------+-------------------+
| Layout                                       | Port A      | Port B      | Worst offset (mV) |
|                                              | (sl, sl_n)  | (sl, sl_n)  |                   |
+==============================================+=============+=============+===================+
| drawn column before compaction               | NMOS, NMOS  | NMOS, NMOS  | 1.4 (tt only)     |
+----------------------------------------------+-------------+-------------+-------------------+
| NAND PMOS stacks side by side                | NMOS, NMOS  | PMOS, PMOS  | 9.7               |
+----------------------------------------------+-------------+-------------+-------------------+
| and the buffer and inverter rows paired      | PMOS, PMOS  | PMOS, PMOS  | 9.6               |
+----------------------------------------------+-------------+-------------+-------------------+
| and the latch reset split                    | PMOS, PMOS  | PMOS, NMOS  | 37.4              |
+----------------------------------------------+-------------+-------------+-------------------+

Kept as one four-finger row, the reset leaves both nodes of each port on
the same kind of dummy, but the offset row of the compacted column passed
with little margin (9.6 mV at ff against 10 mV), and any later change to the
amplifier's rows can move the area onto the other dummy of one node. Run the
column configuration after every such change and check the device that
carries each latch node's area with ``grep "as=[0-9.]*p ps=[0-9][0-9]"
build/extracted/rf_column_periphery.spice``. Whether the extractor's choice
or a real asymmetry of the pairing moved the offset was not separated: on a
state whose latch nodes all sat on NMOS dummies, the pairing alone took the
offset at tt from 1.4 mV to 4.7 mV.
