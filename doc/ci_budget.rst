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

The model bench at five corners, the flow and the chain and logic faults are
not built yet and are not in the table. They fit only if the budget above
shrinks by about 25 CPU minutes first. The levers left are the offset search
(11 transients a seed, most of them 1.8 ns at a 5 ps step, because a shorter
run or a coarser step moved the offset by 5% to 6%), and a model bench that
reuses one slice read a corner.
