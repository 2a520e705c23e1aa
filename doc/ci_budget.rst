CI time budget
==============

CI must finish within 120 minutes on a machine with only 2 cores, so the
whole of ``bash .ci/run`` is held to 180 CPU minutes (10,800 s), and to 30
minutes of wall time on 8 cores. The slowest single run sets the wall time
on any number of cores, so no run may take more than 25 minutes at ss or sf.

The table gives each bench's runs in CI and their CPU time in the CI run at
commit 261315f on a clean clone with 8 cores, read from the run folders (the
time from each run's deck to its last file, with the post step), so the
figures include the measurement and lean high when other runs share the
machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - CPU time in the CI run
   * - pattern (64 cycles, reltol 2e-3, KLU)
     - 5
     - 3,305 s
   * - access (7 cycles to 71 ns, KLU)
     - 15 (five corners at the corner's own temperature, 0 C and 85 C)
     - 3,201 s
   * - sa_offset (five bisection runs a seed)
     - 150 (30 seeds at five corners)
     - 1,146 s
   * - snm
     - 2,000 (200 seeds, two supplies, five corners)
     - 1,128 s
   * - bounce (16 cycles to 160 ns, reltol 2e-3, KLU)
     - 5
     - 1,074 s
   * - model (block runs, Icarus, one slice read)
     - 5
     - 468 s
   * - power (KLU)
     - 1 (tt)
     - 249 s
   * - leakage (four standby states, reltol 1e-3, KLU)
     - 1 (ff)
     - 60 s
   * - flow (stock OpenROAD flow on rf_ctrl)
     - 1
     - 51 s
   * - logic (Icarus)
     - 1
     - under 2 s
   * - the faults of both configurations, ``signoff/column.toml``, layout,
       measurement tests and set-up
     - 1
     - the rest, about 370 s
   * - Total
     -
     - 11,049 s

The whole of ``bash .ci/run`` took 1,599 s of wall time and 11,049 s of CPU
time (10,927 s user and 122 s system, from ``/usr/bin/time -v``), which is
184 CPU minutes, over the limit of 180. The run at commit 2c1c252 had taken
10,581 s. The routed control logic made every slice bench about a quarter
slower (``doc/notes/simulator-tolerance.rst``), and the model bench, the flow
and the two new faults were added. The pattern and bounce tolerances, the
shorter access, pattern and bounce runs and the shorter offset search gave
about 1,000 s back, against the CI run at commit 07c617f, which took
12,085 s. The CI time stays on the list of open items until it is within
its limit. The next levers are the access bench's tolerance, which waits on
a measurement of the completion gate's trip level that does not move with
it, and a lighter SPICE view of the routed control logic. The longest single
run, the pattern at ss, takes about 11 minutes, so a 2-core machine needs
about 95 minutes.
