Reset latches mapped to the low-enable cell
===========================================

With the platform's latch map, synthesis mapped the 11 capture latches to
sg13g2_dllrq_1 behind an OR4 of clk, we_en, rwl_a and rwl_b. Yosys turns the
NOR enable of ``rtl/rf_ctrl.sv`` into a low-enable latch with reset
(``$_DLATCH_NN0_``), which the platform's map does not cover, and the
Liberty mapper then picked the low-enable kit latch.

``flow/latch_map.v`` maps ``$_DLATCH_NN0_`` and ``$_DLATCH_PN0_`` to
sg13g2_dlhrq_1. For the low-enable form it adds an inverter on the gate, so
that ABC merges it with the OR4 into one NOR4. A first version wrote the
inverter as ``~E``, which left a word-level ``$not`` that no later pass
mapped and stopped synthesis in ``check -assert``. The map now instantiates
a ``$_NOT_`` cell, and the netlist holds 11 sg13g2_dlhrq_1, one
sg13g2_nor4_2 and one sg13g2_and2_1 before placement.
