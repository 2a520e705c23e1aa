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

RESULTS
