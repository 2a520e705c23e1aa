The write let the undriven bitline fall
=======================================

The word line opened 56 ps before write enable and nothing held the other
bitline, so the open cell first discharged it to 0.31 to 0.46 V. It ended
near 0.71 V, and the new '1' node reached only 1.04 to 1.15 V one nanosecond
later.

The write driver now holds the undriven bitline at VDD through two PMOS
stacks, each a 1 um device on the inverted data and a 1 um device on the
inverted write enable, as strong as the precharge pull-up. Both data
pull-downs share one enable tail, which halves the gate load on ``we_en``.
In the clock generator write enable is gated by ``pre_n`` alone, while the
word line waits for the precharge to be off at the far column, so write
enable leads the word line.

The access bench prints the undriven bitline's lowest level during every
write and the '1' node's level as the word line closes. At tt they are
1,044 mV and 1,181 mV (85 C), and at ss 965 mV and 1,065 mV (85 C), from
``signoff sim signoff/regfile.toml access --corner tt,ss`` on the schematic.
Write time fell from 0.38 ns to 0.16 ns at tt.
