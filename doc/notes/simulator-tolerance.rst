Simulator tolerance of the slice benches
========================================

The slice benches set the CI time, and their cost is set by the number of
time points and the PSP evaluations at each. Two levers were measured: the
KLU sparse solver, and ``reltol`` raised from the configuration's 1e-4 to
1e-3 (``method=gear`` in both). A tolerance is kept only where every figure
that the bench prints moves by less than 2% at tt and at ss.

Access bench
------------

Each line is ``signoff sim signoff/regfile.toml access --corner tt,ss`` on the
schematic slice (six runs), with the deck's option line changed.

.. list-table::
   :header-rows: 1

   * - Figure (worst of 0 C and 85 C)
     - reltol 1e-4
     - KLU
     - reltol 3e-4, KLU
     - reltol 1e-3, KLU
   * - ``read_ns`` tt / ss
     - 1.1829 / 1.7944
     - 1.1829 / 1.7943
     - 1.1852 / 1.7944
     - 1.1926 / 1.8071
   * - ``write_ns`` tt / ss
     - 0.1551 / 0.2488
     - 0.1551 / 0.2488
     - 0.1554 / 0.2495
     - 0.1554 / 0.2517
   * - ``split_mv`` tt / ss (27 C, 0 C)
     - 637.4 / 512.0
     - 637.4 / 512.0
     - 638.3 / 514.3
     - 639.5 / 518.0
   * - ``done_trip_mv`` tt 0 C / ss 0 C
     - 220.3 / 163.5
     - 220.3 / 164.0
     - 222.2 / 167.6
     - 227.6 / 170.7
   * - ``interlock_ps`` tt 0 C / ss 0 C
     - 120.5 / 195.5
     - 120.5 / 195.6
     - 119.4 / 194.5
     - 115.9 / 189.7
   * - CPU time of one tt run at 27 C
     - 177 s
     - 146 s
     - 111 s
     - 74 s

The CPU times of the last line are from ``/usr/bin/time`` around ngspice on
the tt run deck that signoff wrote, with only its option line changed.

At reltol 1e-3 the completion gate's trip level moved by 3.3% to 4.4% and
the precharge interlock by 3.0% to 3.8%, and at 3e-4 the trip level still
moved by 2.5% at ss. Both are differences of a few picoseconds between two
fast edges. So the access bench keeps reltol 1e-4 and takes KLU alone, which
moved no figure by more than 0.5%.

Other slice benches
-------------------

Each was run by ``signoff sim signoff/regfile.toml pattern bounce power
leakage --corner tt,ss`` twice, at reltol 1e-4 and at reltol 1e-3 with KLU.

.. list-table::
   :header-rows: 1

   * - Figure
     - reltol 1e-4, tt / ss
     - reltol 1e-3 and KLU, tt / ss
   * - pattern ``errors``
     - 0 / 0
     - 0 / 0
   * - bounce ``errors``
     - 0 / 0
     - 0 / 0
   * - bounce ``supply_min``
     - 1.1322 V / 1.0193 V
     - 1.1327 V / 1.0196 V
   * - bounce ``sense_edge``
     - 5.7583 ns / 6.1209 ns
     - 5.7648 ns / 6.1248 ns
   * - power ``power_mw``
     - 1.0483 / 0.8392
     - 1.0497 / 0.8389
   * - power ``write_current``
     - -0.349 uA / -0.299 uA
     - -0.362 uA / -0.297 uA
   * - leakage ``leakage_ua``
     - 0.04314 / 0.00309
     - 0.04316 / 0.00309

The pattern, bounce and leakage benches take reltol 1e-3 with KLU. The power
bench takes KLU alone, because its write-driver current moved by 3.6% at tt.

Routed control logic
--------------------

With ``rf_ctrl`` typed from its routed netlist (27 port buffers, a clock tree
and a buf_16 on the data-latch clock), the CI run at commit 07c617f took
12,085 s of CPU time, past the 10,800 s limit. Every slice bench took about
a quarter longer, and ``signoff sim signoff/regfile.toml pattern --corner
tt`` took 727 s of CPU time on the routed netlist against 592 s on the
hand-written one, two runs side by side. Adding an estimated wire load to
every net of the routed block made it 764 s, so that was not the cause, and
the loads were not kept. The benches gave time back as follows.

.. list-table::
   :header-rows: 1

   * - Bench
     - Change
     - What it moved
   * - pattern
     - reltol 1e-3 to 2e-3, run to 640 ns (the last sample is at 639 ns)
     - errors 0 at tt and ss as before, 604 s against 727 s at tt; reltol
       5e-3 stopped on a time step too small at tt and ss
   * - bounce
     - reltol 1e-3 to 2e-3, run to 160 ns
     - errors 0 at tt and ss, ``supply_min``, ``supply_max`` and
       ``sense_edge`` within 0.1% of the CI run
   * - access
     - run to 71 ns in place of 80 ns (the last sample is at 69 ns)
     - every figure at tt equal to the CI run's to its printed digits
   * - sa_offset
     - five bisection runs in place of seven
     - sigma at tt 16.130 mV against 16.195 mV
   * - power
     - reltol 1e-3 tried and not kept
     - ``power_mw`` moved by 0.03%, but ``write_current`` went from
       0.45 nA to -14.7 nA

Each comparison is ``signoff sim signoff/regfile.toml BENCH --corner tt`` (and
``ss`` where named) against the CI run at commit 07c617f. On the access bench
reltol 3e-4 would have saved about a quarter again, but ``done_trip_mv``
moved by 3.0% at ss, so it keeps reltol 1e-4.
