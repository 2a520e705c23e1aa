Extracted column amplifiers do not resolve
==========================================

The drawn column passes DRC and LVS, but in the column_offset bench neither
extracted amplifier resolves. With the largest read current of the bench
(8 uA for 0.5 ns, about 250 mV of bitline split) in either direction, both
latch nodes still sit between 0.85 V and 1.05 V at 1.8 ns, and ``sl_n`` is
always the higher one. The row prints ``worst_offset_mv = nan`` at all five
corners (``signoff run signoff/column.toml``). The schematic of the same
column gives 1.4 mV on port A and 1.5 mV on port B at tt
(``signoff sim signoff/column.toml column_offset --corner tt --schematic``),
so the bench itself works.

The extracted netlist (``signoff extract signoff/column.toml
rf_column_periphery``) shows the cause. Each amplifier's tracks on Metal2
put ``sae`` at x = 1.93 um, next to ``sl_n`` at x = 2.34 um, for most of
the height of the latch and its loads. That gives 5.7 fF from ``sae_a`` to
``sl_n`` and almost none to ``sl``, so the rising sense enable lifts
``sl_n`` by a few hundred millivolts just as the latch starts to decide.
The latch nodes also carry 13.9 fF (``sl``) and 18.3 fF (``sl_n``) in all,
with 8.7 fF between them, against a few femtofarads of gates, because the
completion gate and the tristate stacks hang 15 um to 30 um below the
latch.

The fix is in the layout, not the circuit. Give both latch tracks the same
quiet neighbours (a supply track on the far side of each), move ``sae``
and the other switching tracks away from them, and place the completion
gate and the tristate stacks next to the latch so that both tracks become
short. Until then the column_offset row is on the list of open items.
