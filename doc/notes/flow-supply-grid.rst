Stock supply grid on a small block
==================================

The first run of ``flow/run.sh`` stopped in the floorplan with PDN-0185. The
platform's grid puts TopMetal1 and TopMetal2 straps of 2.2 um at a 75.6 um
pitch with a 13.6 um offset inside a TopMetal ring, and the core of rf_ctrl
at 30% utilisation is only about 33 um wide, so the straps did not fit.

The block sits inside the register file, which brings the supply on the
lower metals, so ``flow/pdn.tcl`` gives it Metal1 rails and Metal4 straps
(1.2 um every 15 um) with its pins on Metal4, and ``CORE_MARGIN`` drops to
4 um because there is no ring to hold.

Detailed placement then failed in the global-route step (DPL-0036) once
the hold repair and the lat_open driver were added at 30% utilisation.
``CORE_UTILIZATION`` is 20%, and the run routes with no violation.
