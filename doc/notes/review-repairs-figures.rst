What each repair of the first slice moved
=========================================

The repairs went in as three steps on the schematic slice. The amplifier and
the leakage bench came first (standby state and output stage), then the
sense-enable chain, the write hold and the precharge interlock together,
then the replica bitline's capacitance. Each line below is from ``signoff sim
signoff/regfile.toml access power leakage --corner tt``, ``leakage --corner
ff`` and ``sa_offset --corner tt`` at that step, all on the schematic column.
Read access is the worse of 0 C and 85 C, and the split is at 27 C.

.. list-table::
   :header-rows: 1

   * - Step
     - ``read_ns``
     - ``split_mv``
     - Split over offset sigma
     - ``leakage_ua`` (ff, worst state)
     - ``power_mw``
   * - First slice
     - 1.73
     - 930
     - 25.3 (sigma 36.8 mV)
     - 2.77 (favourable state only)
     - 0.99
   * - Amplifier output stage, standby sizes, worst-state bench
     - 1.219
     - 938
     - 24.0 (sigma 39.1 mV)
     - 2.327
     - 0.985
   * - Replica-bitline chain (20 fF), write hold, interlock
     - 1.259
     - 761
     - 19.5
     - 2.376
     - not run
   * - Replica bitline of 4 fF
     - 1.183
     - 637
     - 16.3
     - 2.376
     - 1.048

The offset sigma of the second line is the one measured on the same
amplifier after the merge (39.1 mV at tt), since the chain does not touch
the amplifier. Write time went from 0.46 ns to 0.16 ns with the write hold
(85 C), and the precharge interlock from 16 ps to 120 ps at tt. The power of
the last line is from the tolerance study's run at reltol 1e-4, and the
leakage of the last two lines is one run, because the replica bitline's
capacitance does not change the standby state.

On the extracted column the same figures move again, mostly through the
wiring of the latch nodes and bitlines. Those figures are in the README's
results table, which names the run that printed each one.
