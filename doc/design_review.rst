Design review
=============

The plan was reviewed by reading and hand calculation before any circuit was
simulated, and reviewed again later from the plan and the specification alone.
Each finding below was fixed in the plan or is still open. No limit of the
specification was eased. The last column names the test or run of this project
that covers the finding today; a part that is not built yet is listed in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The locked configuration is of kind models, which has no DRC, LVS or
       extraction, so a drawn column could never be judged there, and leaves
       drawn apart would leave the wiring between them unextracted.
     - blocks sign-off
     - The column periphery is one leaf, ``rf_column_periphery``, to be drawn
       as one cell with a configuration of its own of kind analog, and its
       layout key in ``regfile.toml`` so that every slice bench runs it
       extracted.
     - Not built yet. The drawn column and its configuration are open rows of
       ``signoff/pending``.
   * - R2
     - A sense-enable chain two stages short only makes ``sae`` earlier, so no
       binding row catches it and the model follows the faulty chain.
     - blocks sign-off
     - The planted circuit fault is a chain one stage too long, which inverts
       ``sae`` and breaks read access on a nominal run. A fault is listed only
       after ``signoff sim`` shows the catch.
     - Not built yet. The four planted faults are open rows of
       ``signoff/pending``.
   * - R3
     - Kit latches leak 17 to 20 nA each at ff, 1.32 V and 85 C. With 43 of
       them the rows and control alone overrun their leakage share, and data
       latches on the row supply were counted once instead of 32 times.
     - misses a row
     - The 32 data latches are custom minimum-width latches in
       ``rf_write_driver`` on the column supply, which the benches scale by
       eight. Kit latches hold only the 11 address and control bits.
       Word-line driver pull-ups are long.
     - leakage bench at ff, which prints the row supply's share (``rf_ctrl``,
       both decoders, clock generators and chains) as ``rows_ua``
   * - R4
     - With the cell share of leakage first planned, the pull-down came out
       near 0.3 um, an effective ratio of one with both ports open, and read
       SNM failed at 200 seeds. A minimum pull-up nearly equals a minimum
       access device at sf.
     - misses a row
     - The cell starts from a pull-up 0.15 um wide at L = 0.22 um, minimum
       access devices and a pull-down of 0.5 um.
     - snm bench, 200 seeds at five corners and both supply ends; access bench
       ``write_ns`` at sf; leakage bench
   * - R5
     - Port B reading the word that port A writes returns undefined data, yet
       it was counted in errors, read time and split. A split printed once per
       case made the stretch row read an arbitrary case.
     - blocks sign-off
     - Port B's bits in a same-word write cycle are left out of errors, read
       time and split, and port B reads that row in the next cycle.
       ``split_mv`` is printed once per run, the smallest over all cases.
     - ``tests/test_pattern.py`` and ``tests/test_access.py`` (same-word
       cycle left out, smallest split taken in either order); pattern and
       access benches
   * - R6
     - The completion NAND could fire on the losing node's dip at a small
       split, enable the bus on a metastable latch and leave a pulse on the bus
       as the latch resets.
     - risk
     - The bus is enabled by ``sae`` AND a completion gate skewed to switch
       below about VDD/4, and it is disabled before the latch resets when
       ``sae`` falls.
     - access bench, which prints the losing node's lowest point at the
       smallest split (``dip_min_mv``) beside the winning node's level when
       the completion gate trips (``done_trip_mv``); bounce bench
   * - R7
     - A full-swing port A bitline couples about 0.25 V onto an adjacent port B
       bitline, which can eat a six-sigma split at sf. Wire loads to ground
       hide it.
     - risk
     - The column netlist carries the coupling capacitors of the bitline wire
       estimate, and a supply track separates the two ports' pairs.
     - access bench cycle 3: port A writes row 15 while port B reads row 7,
       which holds the opposite word; its split is part of ``split_mv``
   * - R8
     - With 56 single devices on every word-line load the slice held about
       4,000 devices, and CI overran on two cores.
     - risk
     - Each word-line and column load is two wide multi-finger kit devices,
       the bounce bench reads a preloaded array, and the pattern run is
       timed.
     - the pattern run's CPU time and the slice's device count in the README

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The capture latches reopened as soon as CLK fell, while the word line
       and the write driver were still on. New data or a new address arriving
       after the rising edge could then corrupt the word being written or
       another word.
     - misses a row
     - ``lat_open`` is NOT(clk OR both replica word lines OR write enable), so
       every capture latch reopens only once both replica word lines are low
       and write enable is off.
     - every slice bench changes all its inputs 0.5 ns after the rising edge
   * - 2
     - With columns repeated, a port B bitline lay next to the following
       column's port A bitline with no supply track between them, and the
       column netlist could not show that coupling.
     - risk
     - The track order is bla, bla_n, VSS, blb, blb_n, VDD in every column,
       so every column boundary has a supply track. The coupling left across
       each shield, including the edge column's outer neighbour, is in the
       slice netlist.
     - pattern and access benches on the slice netlist
   * - 3
     - A checkerboard depends only on address bit 0, so a decoder with two
       address bits shorted or swapped still read back without error.
     - misses a row
     - The pattern also writes each word's own address and reads all 16 words
       on both ports.
     - pattern bench, row function_tt
   * - 4
     - The offset row takes only the sigma over seeds, so a systematic offset
       from unequal wiring in the drawn column would pass every row while the
       real margin for one data value shrinks.
     - risk
     - The drawn column's configuration will bound the larger nominal offset
       of both ports' amplifiers by one offset sigma.
     - Not built yet; open row of ``signoff/pending``.
   * - 5
     - Once ``rf_ctrl`` is synthesised and routed, its clock tree and port
       buffers delay the latches' closing against the clock generator's word
       line, and a SPICE written from the synthesised netlist would not show
       that race.
     - risk
     - ``rf_ctrl``'s SPICE will be written from the flow's final routed
       netlist, with its clock tree and buffers.
     - Not built yet; ``rf_ctrl`` is still a hand-written netlist of kit
       cells. Open row of ``signoff/pending``.
