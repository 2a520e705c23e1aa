Latch reset at the slow corner
==============================

The amplifier's latch nodes are reset to VDD by two-stack PMOS pull-ups that
turn on once sense enable and its delayed copy have fallen. Sense enable
falls 1.1 to 2.4 ns after CLK falls, so at ss the reset has little of the low
phase left. In the access records of ``signoff sim signoff/regfile.toml
access --corner ss`` (commit db48e10), a latch node reached 90% of VDD only
0.87 ns into the next cycle at 0 C, 116 ps before sense enable reached 10%,
and the margin was 0 ps at 85 C. Every read of those runs was correct, and no
row of the specification measures this margin.

A latch that starts its next decision with its nodes below VDD starts with a
systematic offset towards the side that was low, so this margin bounds the
shortest clock low phase at ss. The minimum clock low from ``make timing``
covers it as a whole-slice result. The reset stack (0.3 um at minimum L, in
series) drives the latch node's drawn wiring, and a wider stack or an earlier
fall of sense enable would widen the margin at the cost of load on the latch
nodes. Neither has been tried yet.
