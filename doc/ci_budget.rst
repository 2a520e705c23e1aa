CI time budget
==============

CI must finish within 120 minutes on a machine with only 2 cores, so the
whole of ``bash .ci/run`` is held to 180 CPU minutes (10,800 s), and to 30
minutes of wall time on 8 cores. The slowest single run sets the wall time
on any number of cores, so no run may take more than 25 minutes at ss or sf.

The table gives each bench's runs in CI and their CPU time in the CI run at
commit dd07b50 on a clean clone with 8 cores, read from the run folders (the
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
     - 2,526 s
   * - access (7 cycles to 71 ns, reltol 3e-4, KLU)
     - 15 (five corners at the corner's own temperature, 0 C and 85 C)
     - 1,807 s
   * - sa_offset (five bisection runs a seed)
     - 150 (30 seeds at five corners)
     - 1,191 s
   * - bounce (16 cycles to 160 ns, reltol 2e-3, KLU)
     - 5
     - 1,101 s
   * - snm
     - 2,000 (200 seeds, two supplies, five corners)
     - 1,059 s
   * - model (block runs, Icarus, one slice read)
     - 5
     - 459 s
   * - power (KLU)
     - 1 (tt)
     - 242 s
   * - leakage (four standby states, reltol 1e-3, KLU)
     - 1 (ff)
     - 63 s
   * - flow (stock OpenROAD flow on rf_ctrl)
     - 1
     - 51 s
   * - logic (Icarus)
     - 1
     - under 1 s
   * - the faults of both configurations, ``signoff/column.toml``, layout,
       measurement tests and set-up
     - 1
     - the rest, about 340 s
   * - Total
     -
     - 8,837 s

The whole of ``bash .ci/run`` took 1,251 s of wall time and 8,837 s of CPU
time (8,725 s user and 112 s system, from ``/usr/bin/time -v``), which is
147 CPU minutes against the limit of 180. A second run at commit a2da4ac,
after the model's offset sigma and the clock cases of ``make timing``
changed, printed the same figures and took 1,295 s of wall time and 9,046 s
of CPU time (8,917 s user and 129 s system), 151 CPU minutes. The CI run at commit 261315f had
taken 11,049 s. Two changes gave the time back: the routed rf_ctrl lost its
27 port buffers and its clock tree (364 to 250 kit devices, and the tt
pattern run from about 600 s to 410 s, ``doc/notes/flow-light-control.rst``),
and the access bench runs at reltol 3e-4 (``doc/notes/simulator-tolerance.rst``).

The CI run at commit 4f88d1a, after the replica-row cells lost their
bitline contacts, printed the same figures to within 0.2% (but for power and
standby, which now count the stand-in load supply) and took 2,002 s of wall
time and 14,168 s of CPU time (14,014 s user and 155 s system), 236 CPU
minutes. The machine ran slower per thread that day, not the design: the tt
pattern run of commit 4234fd5 and of the new design, started together on the
same machine after that CI run, took 814 s and 810 s, against about 505 s a
pattern run in the CI run at dd07b50, and leakage runs at ff took 97 to
106 s before that CI run and 71 to 73 s after it, on either netlist. Scaled by the pattern
runs, the CI run at 4f88d1a is about 146 CPU minutes on the machine of the
dd07b50 run. A second CI run at commit 3ebcf80, with nothing else started on
the machine, passed in 1,994 s of wall time and 13,769 s of CPU time
(13,618 s user and 151 s system), 229 CPU minutes. On the machine as it ran
that day, CI is therefore over the 180-minute budget, by the same factor by
which the unchanged commit 4234fd5's pattern run was slower, and a 2-core
machine of that speed would need about 115 minutes. No saving was made for
it.

At ss, sf, ff and fs the corner's own temperature is also one of the two
temperatures that the read-access rows name, so ``signoff`` runs those four
access decks twice with the same deck, about 480 s of the access bench's
time. The longest single run, the pattern at ss, takes about 9 minutes, so
a 2-core machine needs about 75 minutes.
