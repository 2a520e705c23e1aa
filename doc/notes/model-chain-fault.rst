Planted faults of the model and logic benches
=============================================

Two faults are planted in copies of the project by ``signoff run``, each a
patch under ``tests/faults/``.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
     - Clean figure
     - With the fault
   * - Sense-enable chain one inverter too long, so ``sae`` is inverted
     - ``delay_chain_stage.patch`` (``cells/rf_delay_chain.spice``)
     - row ``model_agreement``
     - ``access_error_pct`` = 6.05 at tt
     - nan at tt
   * - Capture latches of ``rf_ctrl`` on the wrong clock phase
     - ``latch_phase.patch`` (``rtl/rf_ctrl.sv``)
     - row ``logic_bench``
     - ``failures`` = 0
     - 7,800 failures

With the extra stage, ``sae`` is high while the port is idle, falls when the
replica word line rises, and rises again only after CLK has fallen (at 19.6
ns in the path run's read cycle, which ends at 18.6 ns). The path run finds
no sense-enable edge within the cycle, so the model gets no word-line-to-
sense-enable time and the bench prints ``access_error_pct = nan``, a missed
row. The bench then leaves out its control run and slice read, so the fault
costs about 26 s of CPU a corner. This was seen with ``signoff sim
signoff/regfile.toml model --corner tt`` on a patched copy.

With the capture latches transparent while CLK is high, the address that
``rf_ctrl`` holds at sense enable is already the next cycle's, which changes
0.5 ns after the edge. The model reads that row, and the logic bench counted
7,800 failures of 8,192 checks, while the reset test still gave 0 unknown
outputs. This was seen with ``signoff sim signoff/regfile.toml logic`` on a
patched copy.
