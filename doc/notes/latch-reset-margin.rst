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

Shortest clock low phase at ss
------------------------------

The clock-low case of ``make timing`` had port B read row 10 and then row 5
while both held the same word, so an amplifier that decided wrongly in the
second cycle went unseen, and the search printed 1.86 ns at ss. With row 10
preloaded to the complement of the word written into row 5, ``signoff sim
characterize/regfile.toml clock_high clock_low --corner tt,ss`` on the
design at commit dd07b50 printed a shortest low phase of 2.08 ns at tt and
3.5 ns at ss, searched down from 5 ns.

A record of the ss deck with a 3.0 ns low phase shows the cause. Port B's
``sae_b`` fell 2.5 ns after CLK fell, and the delayed copy ``sae_d``, which
turns on the second device of the reset stack, fell 0.8 ns later still,
because its buffer is a 0.15 um pull-up off the read path. The losing latch
node then rose from 0 V to only 0.40 V in the 0.9 ns before the next
``sae_b``, the latch decided again for the old data, and ``done`` never
fell, so the bus kept its old value.

At 100 MHz with a 50% duty cycle the low phase is 5 ns, and every slice bench
reads correctly. The margin can be widened by a wider ``sae_n`` pull-up and a
wider reset stack, which are on in standby and add no standby current, at
the cost of some sense-enable load and a change to the drawn amplifier.
That change has not been made. The datasheet asks for a low phase of at
least 5 ns, because at ss a 3.5 ns low phase fails once the devices carry
mismatch.
