Sense enable did not track the cell, and the output stage was most of the read
==============================================================================

From tt to ss the cell's word-line-to-300-mV time grew 1.89 times while the
chain's word-line-to-``sae`` time grew 1.50 times, because two of the chain's
four edges were PMOS pull-ups. And ``sae`` to ``dout`` was about 1.0 ns of the
1.65 ns read at tt: the completion gate's 0.15/0.40 um PMOS let ``done`` reach
VDD/2 only when the winning latch node was at 61 mV, and the keeper took 31 of
the tristate's 103 uA of pull-up.

Sense enable now comes from a replica bitline. Four replica read paths, each a
cell's access device on the replica word line over a pull-down gated by read
enable, discharge 4 fF of replica bitline, so the slow edge is an NMOS
pull-down that follows the cell current over corners. A detector with a strong
PMOS trips a few hundred millivolts below VDD, and an NMOS edge drives the
``sae`` buffer. The replica bitline's capacitance sets the split:

.. list-table::
   :header-rows: 1

   * - Replica bitline
     - Word line to ``sae`` at tt
     - Smallest split, tt / ss
     - Read access at 85 C, tt / ss
   * - 20 fF
     - 306 ps
     - 761 mV / not run
     - 1.259 ns / not run
   * - 8 fF
     - 254 ps
     - 679 mV / 567 mV
     - 1.204 ns / 1.830 ns
   * - 4 fF
     - 235 ps
     - 637 mV / 512 mV
     - 1.183 ns / 1.794 ns

Each line was printed by ``signoff sim signoff/regfile.toml access --corner
tt,ss`` on the schematic, with the word-line and ``sae`` times read from the
same record (for 4 fF from the run with the KLU solver, whose figures are
within 0.5% of the run without it). Most of the word-line-to-``sae`` time is now the detector and
the 120 fF ``sae`` line, not the replica bitline, so a smaller replica
capacitance gains little. The split at ss is 512 mV, 13 offset sigmas of tt's
39.1 mV (``signoff sim signoff/regfile.toml sa_offset --corner tt``), which
leaves the 17% kickback margin and the 8-sigma aim at every corner with room.
The split 100 ps after ``sae`` is printed as ``split_after_mv``.

In the amplifier the tristate's gates are now driven by two NAND3 gates of
``sae``, ``done`` and the data node, so the latch nodes see only small,
equal loads. The completion gate's PMOS is 0.7 um at L = 0.2 um, which trips
``done`` when the winning node is near VDD/4 (``done_trip_mv`` of 220 to
260 mV at tt). The third series NMOS of the old tristate is gone, and the
keeper's pull-down is switched off by ``sae_n`` for the whole read. The tail
sits on ``sae`` itself. The output stage, ``sae`` to the slowest ``dout`` at
VDD/2, now takes 502 to 519 ps at tt and 807 to 812 ps at ss.

Read access at tt fell from 1.73 ns to 1.18 ns (85 C), and at ss from 2.68 ns
to 1.79 ns, both on the schematic. The offset sigma at tt rose from 36.8 mV
to 39.1 mV with the new latch loads.
