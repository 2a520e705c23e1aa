Thin precharge interlock
========================

``pre_n`` reached 90% only 16 ps before the word line reached 10% at tt
(12 ps at 85 C). The word line was held back by one NAND input on ``pre_n``
at the clock generator, while the precharge devices hang on the far end of
96 um of line, and the margin had never been measured at ff, fs or at the
far column.

The clock generator now senses ``pre_n`` through a high-threshold inverter
and a second stage (``pre_off``), and the word-line enable waits for it. The
slice's precharge and write-enable lines are modelled as a resistor and a
capacitor pi to the far column, where the slice's columns hang, and the
``pre_n`` driver was widened to 20 um.

The access bench prints the smallest margin from ``pre_n`` at 90% to any
opened word line at 10%, both at the far column, as ``interlock_ps``. The
project's own row ``precharge_interlock`` holds it at 50 ps or more at every
corner and at 0 C and 85 C. It is 120 ps at tt and 193 ps at ss (85 C), from
``signoff sim signoff/regfile.toml access --corner tt,ss`` on the schematic.
