CI time budget
==============

CI must finish within 120 minutes on a machine with only 2 cores, so the
whole of ``bash .ci/run`` is held to 180 CPU minutes (10,800 s), and to 30
minutes of wall time on 8 cores. The slowest single run sets the wall time
on any number of cores, so no run may take more than 25 minutes at ss or sf.

The table gives each bench's runs in CI, the CPU time of its slowest run
(ss) on the extracted column, and the share that it is given. Each run time
was measured with ``/usr/bin/time -v`` around ``signoff sim
signoff/regfile.toml BENCH --corner ss``, except where the table names
another run, on this machine with other runs beside it, so they lean high.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - Slowest run
     - Budget
   * - pattern (64 cycles, reltol 1e-3, KLU)
     - 5
     - 593 s
     - 2,600 s
   * - access (7 cycles, KLU)
     - 15 (five corners at 0 C, 27 C and 85 C)
     - 168 s (a third of the 503 s of the three ss runs)
     - 2,600 s
   * - sa_offset (11 transients a seed)
     - 150 (30 seeds at five corners)
     - 17 s (516 s for the 30 ss seeds)
     - 2,400 s
   * - snm
     - 2,000 (200 seeds, two supplies, five corners)
     - 0.7 s (282 s for the 400 ss runs, user and system)
     - 1,300 s
   * - bounce (16 cycles, reltol 1e-3, KLU)
     - 5
     - 244 s
     - 1,150 s
   * - power (KLU)
     - 1 (tt)
     - 216 s (tt)
     - 250 s
   * - leakage (four standby states, reltol 1e-3, KLU)
     - 1 (ff)
     - 61 s (ff)
     - 100 s
   * - ``signoff/column.toml``: DRC, LVS, extraction, offset row, two faults
     - 1
     - 216 s for the whole run
     - 250 s
   * - measurement tests, layout, generators, set-up
     - 1
     - 
     - 150 s
   * - Total
     - 
     - 
     - 10,700 s

The power and leakage lines are from their only corners (``signoff sim
signoff/regfile.toml power --corner tt`` and ``leakage --corner ff``), and the
column line is ``signoff run signoff/column.toml``.

The whole of ``bash .ci/run`` on a clean clone at commit 2c1c252, on a
machine with 8 cores and an empty home folder, took 1,455 s of wall time and
10,581 s of CPU time (10,452 s user and 130 s system, from ``/usr/bin/time
-v``), within both limits. ``signoff run signoff/regfile.toml`` took 1,379 s
of wall time for its rows, and ``signoff run signoff/column.toml`` 64 s.
The longest single run, the pattern at ss, takes about 10 minutes, so a
2-core machine needs about 90 minutes.

That leaves 3.6 CPU minutes for the model bench at five corners, the flow
and the chain and logic faults, which are not built yet. They fit only if
the benches above give back about 25 CPU minutes first. The levers left are
the offset search (11 transients a seed, most of them 1.8 ns at a 5 ps step,
because a shorter run or a coarser step moved the offset by 5% to 6%), the
access bench's tolerance (reltol 3e-4 took 111 s against 146 s a run, but
moved the completion gate's trip level by 2.5% at ss), and a model bench
that reuses one slice read a corner.
