Pattern run over its time-out
=============================

The first tt run of the pattern bench did not finish within the default
30 minutes of ``signoff sim`` and gave no figure. It ran 96 cycles (970 ns)
of the slice, 1,737 transistors, with a largest time step of 100 ps at
``reltol=1e-4``. A profile of a 10 ns run of the same slice showed about
57 ms of CPU time per accepted time point, three quarters of it in loading
the PSP devices, so the run cost is set by the number of time points.

The largest time step of the slice benches was raised (500 ps for pattern,
200 ps for access and bounce). The time step within each edge is still set
by the truncation error, so the figures move little: on the access bench at
sf the read time changed from 1.9534 ns to 1.9531 ns and the smallest split
from 766.1 mV to 766.6 mV with a 500 ps step. ``reltol`` stays at 1e-4,
which the kit needs to avoid time steps that become too small. The pattern
bench was given its own time-out from the timed run: with the larger step,
``signoff sim signoff/regfile.toml pattern --corner tt`` took 2,335 s of
CPU time (39 minutes, measured with ``/usr/bin/time``) and found 0 errors,
so the bench's time-out is 120 minutes, three times that run, to leave room
for the slower corners. The same runs at the other corners took 1,918 s
(ff), 2,187 s (fs), 2,685 s (sf) and 3,415 s (ss), each with 0 errors.
The access and bounce benches have 60 minutes.

The pattern was later cut to 64 cycles: the checkerboard is written, marched
up to its complement with a read of each row before its write and port B
reading beside it, and read back down on both ports. The march finds every
row alias and stuck address bit on either port (``tests/test_pattern.py``),
so the pass of each word's own address was dropped. The bench also runs at
reltol 1e-3 with the KLU solver, as the note on the simulator tolerance
explains. One extracted pattern run at ss then took 593 s of CPU time with
0 errors (``/usr/bin/time -v signoff sim signoff/regfile.toml pattern
--corner ss``).
