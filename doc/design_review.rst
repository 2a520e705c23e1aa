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
     - ``signoff/column.toml`` (DRC, LVS, extraction and the offset row), and
       every slice bench of ``signoff/regfile.toml`` on the extracted column
   * - R2
     - A sense-enable chain two stages short only makes ``sae`` earlier, so no
       binding row catches it and the model follows the faulty chain.
     - blocks sign-off
     - The planted circuit fault is a chain one stage too long, which inverts
       ``sae`` and breaks read access on a nominal run. A fault is listed only
       after ``signoff sim`` shows the catch.
     - The layout fault (input pair spaced below Act.b) and one circuit fault
       (an unequal input pair) are faults of ``signoff/column.toml``. The
       chain fault (``delay_chain_stage``, caught by ``model_agreement``) and
       the logic fault (``latch_phase``, caught by ``logic_bench``) are faults
       of ``signoff/regfile.toml``.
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
       smallest split (``dip_min_mv``); column bench in
       ``signoff/column.toml``, which prints the winning node's level when
       the completion gate trips (``done_trip_a_mv``, ``done_trip_b_mv``) at
       five corners; bounce bench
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
     - The pattern marches up through the checkerboard, reading each row and
       then writing its complement, with port B reading beside it, and reads
       every row back on both ports. The march finds every row alias and
       stuck address bit on either port.
     - pattern bench, row ``function_tt``, and the decoder-fault test of
       ``tests/test_pattern.py``
   * - 4
     - The offset row takes only the sigma over seeds, so a systematic offset
       from unequal wiring in the drawn column would pass every row while the
       real margin for one data value shrinks.
     - risk
     - The drawn column's configuration bounds the larger nominal offset of
       both ports' extracted amplifiers at 10 mV at every corner.
     - ``signoff/column.toml``, row ``column_offset``, and its planted fault
       of an unequal input pair
   * - 5
     - Once ``rf_ctrl`` is synthesised and routed, its clock tree and port
       buffers delay the latches' closing against the clock generator's word
       line, and a SPICE written from the synthesised netlist would not show
       that race.
     - risk
     - ``rf_ctrl``'s SPICE is written by ``flow/ctrl_spice.py`` from the
       flow's final routed netlist, with its clock buffers, and every slice
       bench runs it.
     - ``make check-generated`` in ``make test``; ``benches/ctrl_close.sp``
       at ss and ff (``make ctrl-close``, outside CI); the model bench's
       latch hold at every corner

Review of the first slice
-------------------------

The first slice was read and simulated at tt, ss and sf with the waveforms
of one read and one write on each port.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The leakage bench left every amplifier output at 0. With the outputs
       at 1 an amplifier leaks 17.2 nA instead of 14.1 nA at ff, and the
       macro comes to about 2.97 uA against the 3.0 uA limit.
     - misses a row
     - The bench takes the worst of both output levels and both data-latch
       levels and splits it by supply pin. The dummy tristate and the long
       keeper NMOS are gone, and the sense-enable buffer is a minimum stack.
     - leakage bench at ff, row ``standby_leakage``
   * - W2
     - From tt to ss the chain's word-line-to-``sae`` time grew 1.50 times
       and the cell's development 1.89 times, because two chain edges were
       PMOS pull-ups.
     - risk
     - Sense enable comes from a replica bitline discharged by four replica
       read paths, an NMOS pull-down, and then an NMOS edge into the
       ``sae`` driver. The split 100 ps after ``sae`` is printed.
     - access and sa_offset at every corner, rows ``split_ratio_*``
   * - W3
     - ``sae`` to ``dout`` took 1.0 ns of the 1.65 ns read at tt. The
       completion gate tripped at 61 mV and the keeper took 31 of the
       tristate's 103 uA.
     - risk
     - The tristate is driven through two NAND3 gates, the completion gate
       trips near VDD/4, the third series NMOS is gone and the keeper's
       pull-down is off during a read.
     - access bench (``read_ns``), column bench (``done_trip_a_mv``,
       ``done_trip_b_mv``), row ``read_access``
   * - W4
     - The word line opened 56 ps before ``we_en`` and nothing held the
       undriven bitline, which fell to 0.31 to 0.46 V. The new '1' node
       reached only 1.04 to 1.15 V.
     - risk
     - PMOS hold stacks keep the undriven bitline at VDD while ``we_en`` is
       high, and ``we_en`` is gated by ``pre_n`` alone, ahead of the word
       line.
     - access bench (``undriven_bl_mv``, ``one_node_mv``), row
       ``write_time``
   * - W5
     - ``pre_n`` reached 90% only 16 ps before the word line reached 10% at
       tt, and the margin was never measured at ff, fs or at the far column.
     - risk
     - The word line waits for a high-threshold sense of ``pre_n``, and the
       slice hangs its columns on the far end of the precharge lines.
     - access bench (``interlock_ps``), own row ``precharge_interlock`` at
       every corner
   * - W6
     - Port B reading the row that port A writes sees both bitlines fall to
       about 0.5 V with 53 mV of split, and returns undefined data.
     - none, stated behaviour
     - It stays the stated case of the README, and port B reads the new
       word in the next cycle.
     - pattern bench (the march reads each written row on port B in the
       next cycle), row ``function``

Review of the plan for the drawn column, the model and the logic
----------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Once extracted, the column is one flat subcircuit, so
       ``xslice.xcol0.xper.xsa_a.sl`` becomes ``xslice.xcol0.xper.xsa_a_sl``,
       and ngspice drops the missing ``.save`` without a word.
     - blocks sign-off
     - The access deck saves the extracted names beside the schematic's, the
       measurement fails when neither is in the record, and leakage is split
       by supply pins.
     - access bench on the extracted column, ``tests/test_access.py``
   * - V2
     - With the first slice's benches, CI would take 318 to 391 CPU minutes,
       past the 120 minutes that a 2-core machine has.
     - blocks landing
     - A pattern of 64 cycles with a read-then-write march, the KLU solver,
       looser tolerances only where every figure moves by less than 2% at tt
       and ss, and a budget per bench.
     - CI timed with ``/usr/bin/time -v``, budget in ``doc/ci_budget.rst``
   * - V3
     - The model summed the bitline development as a delay beside word line
       to ``sae``, which already contains it.
     - misses a row
     - The split sets the latch's resolution time and whether the read is
       correct, and is no delay term.
     - model bench at five corners, row ``model_agreement`` (6.3% at tt,
       7.1% at the worst corner, sf, in the CI run at 261315f),
       ``doc/notes/model.rst``
   * - V4
     - A planted fault that inverts ``sae`` made the measurement raise, which
       is an error and no catch.
     - blocks sign-off
     - A functional failure prints its figure as nan or as an error count,
       and a measurement exits non-zero only for a missing or garbled
       record.
     - ``tests/test_access.py``, offset bench, faults of
       ``signoff/column.toml``, and the chain fault of
       ``signoff/regfile.toml``, which turns ``model.access_error_pct`` to
       nan and so fails ``model_agreement``
   * - V5
     - The model's setup and hold came from a run outside CI, and the flow's
       setup slack times the latches against their own closing edge, not
       the word-line gate.
     - misses a row
     - The model bench derives setup and hold from CLK to the latches
       closed, address to predecode and CLK to the word-line gate on the
       routed ``rf_ctrl``.
     - model bench on the routed ``rf_ctrl`` at every corner (setup and
       hold printed with ``access_error_pct``), ``ctrl_close`` bench at every
       corner, and ``make timing`` on the slice for the datasheet

Findings after sign-off
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - Replica-row cells had bitlines on ``VDD_LOAD``, which no bench
       counted: 0.31 mW of read current.
     - misses a row
     - Replica cells without bitline contacts; power and standby count
       ``VDD_LOAD``.
     - rows ``read_power`` and ``standby_leakage``, CI at 4f88d1a
   * - A2
     - The datasheet allowed a 3.5 ns clock low, found with nominal devices;
       with mismatch at ss it reads wrong data and exceeds 4.0 ns.
     - misleads a user
     - The datasheet asks for ``CLK`` low of at least 5 ns.
     - no bench; ``doc/notes/latch-reset-margin.rst``
