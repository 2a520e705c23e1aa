Range crossings
===============

The sign-off corners pair slow process with low supply and cold, and fast
process with high supply and hot. The specified ranges (1.08 V to 1.32 V,
0 C to 85 C) also allow the crossings below, and each block's shortest bench
was run once at each of them, outside CI. The slow, cold, low-supply
crossing is the ss sign-off corner itself, so it is judged in CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ``ff_hot_low``
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ``ss_passives_bcs``
     - ss
     - 1.08 V
     - 0 C
     - bcs
   * - ``ff_passives_wcs``
     - ff
     - 1.32 V
     - 85 C
     - wcs

You run them with ``make crossings``, which calls::

    signoff sim crossings/regfile.toml access leakage snm --corner ff_hot_low,ss_passives_bcs,ff_passives_wcs
    signoff sim crossings/column.toml column_offset --corner ff_hot_low,ss_passives_bcs,ff_passives_wcs

The configurations in ``crossings/`` include the sign-off configurations and
add only the corners, so every bench, probe and row is the one that CI runs.
The access bench covers the slice's decoder, clock generator, sense-enable
chain, precharge, both amplifiers and the write driver, the leakage bench the
standby state of every block, the SNM bench the cell, and the column's offset
bench the drawn column alone. The access and SNM rows also run at their
configured temperatures and supplies, so a crossing's access bench runs at
0 C and 85 C as well.

Results
-------

Every crossing read and wrote correctly, every row was met, and no block
needed mending. The figures below were printed by ``make crossings`` at
commit dd07b50 on the extracted column, with the worse of 0 C and 85 C for
read, write and the precharge interlock, but for standby leakage, which
counts every supply of the slice and was printed by ``signoff sim -j 3
crossings/regfile.toml leakage --corner
ff_hot_low,ss_passives_bcs,ff_passives_wcs`` at commit c7dcee2.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ff_hot_low``
     - ``ss_passives_bcs``
     - ``ff_passives_wcs``
     - Limit
   * - Read errors of the access bench
     - 0
     - 0
     - 0
     - 0
   * - Read access
     - 1.669 ns
     - 2.496 ns
     - 1.226 ns
     - 4.0 ns (stretch 3.0 ns)
   * - Write
     - 0.268 ns
     - 0.433 ns
     - 0.198 ns
     - 1.5 ns
   * - Smallest split at sense enable (corner temperature)
     - 381 mV
     - 331 mV
     - 460 mV
     - six offset sigmas
   * - Precharge interlock
     - 117 ps
     - 184 ps
     - 68 ps
     - 50 ps
   * - Standby leakage
     - 2.18 uA
     - 0.007 uA
     - 2.53 uA
     - 3.0 uA
   * - Read SNM, mean minus 3 sigma, 1.08 V / 1.32 V
     - 68.5 / 64.7 mV (see below)
     - 176.4 / 192.5 mV
     - 68.5 / 64.7 mV
     - 40 mV
   * - Column offset, larger of both ports
     - 3.04 mV
     - 1.85 mV
     - 2.94 mV
     - 10 mV

The SNM row runs at both supply ends whatever the corner's own supply, and
the cell has no resistor or capacitor of the kit, so the two ff crossings
give the ff sign-off corner's SNM figures. The other offset-sigma runs were
not repeated at the crossings. The smallest split (331 mV) is still 15.6
times the largest offset sigma that the extracted column gives at any
sign-off corner (21.2 mV at ff), so the split rows do not bind here. The
standby leakage of ``ff_passives_wcs`` equals that of the ff sign-off corner
to every printed digit.

The precharge interlock is smallest where fast transistors meet slow
passives, because the word line speeds up with the transistors while
``pre_n`` reaches the far column through the slow wire. It keeps 18 ps above
the project's row.
