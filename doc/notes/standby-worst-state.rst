Standby leakage was measured in the favourable state
====================================================

The leakage bench left every amplifier output and every data latch at 0.
With the outputs at 1 an amplifier leaked 17.2 nA instead of 14.1 nA at ff,
1.32 V and 85 C, so the macro came to about 2.97 uA against the 3.0 uA limit,
while the bench printed 2.77 uA (``signoff sim signoff/regfile.toml leakage
--corner ff`` at the commit that gave each block its own supply pin).

The bench now runs four standby transients from deck parameters: both output
levels against both data-latch levels, each with the array in the
checkerboard or its complement. It prints the worst state, split by supply
pin, and prints the figure as nan when a standby check fails (clock, word
lines, precharge, sense enable, outputs, data inputs or two stored bits away
from their set level).

The amplifier was then rebuilt for standby current. The dummy tristate on
``dout`` is gone, because the tristate is now driven through two NAND3 gates
and its drains are the only ones on the bus. The keeper's pull-down is a
minimum stack at L = 0.13 um, switched off by ``sae_n`` for the whole read,
since NMOS off current rises with L in this kit. The sense-enable buffer is a
minimum NMOS two-stack with a long PMOS, and the tail sits on ``sae`` itself.

.. list-table::
   :header-rows: 1

   * - Figure at ff, 1.32 V, 85 C
     - Before
     - After
   * - Standby leakage, whole macro
     - 2.77 uA (favourable state only)
     - 2.38 uA (worst of four states)
   * - Rows and control
     - 0.44 uA
     - 0.50 uA
   * - Cells
     - 1.24 uA
     - 1.31 uA
   * - Amplifiers
     - 0.90 uA
     - 0.46 uA
   * - Write drivers and data latches
     - 0.17 uA
     - 0.11 uA

The "before" split is the per-column breakdown of the old bench's state
(16 cells 38.7 nA, two amplifiers 28.2 nA, write driver and latch 5.2 nA)
times 32, with the row supply's figure as the bench printed it. The "after"
column was printed by ``signoff sim signoff/regfile.toml leakage
--corner ff`` on the merged repairs. The worst state is below the 2.5 uA that
the architecture budgets for this corner.
