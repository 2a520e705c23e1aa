Sense-amplifier offset sigma is twice the budget
================================================

The sa_offset bench gave an untrimmed offset sigma of 36.8 mV at tt, 32.6 mV
at ss, 38.8 mV at ff, 34.7 mV at sf and 38.3 mV at fs from 30 seeds,
against a budget of 15 mV (``signoff sim signoff/regfile.toml sa_offset
--corner CORNER``, and the same figures from ``signoff run`` in CI). The
contributions of the devices have not been separated by simulation yet. The
likely cause is the cross-coupled latch, whose devices sit in series with the
input pair and are small (NMOS 1.0 um by 0.2 um, PMOS 0.6 um by 0.3 um),
while the input pair is 0.6 um by 0.5 um.

The split at sense enable is still more than 22 offset sigmas of the same
corner at all five corners, so the split ratio goals are met and the first
cut is kept. Larger latch devices at longer L would bring the sigma down and let
sense enable move earlier. That change waits until the whole circuit has
been signed off at every corner.

On the extracted column the sigma is 16.2 mV at tt, 13.1 mV at ss, 16.6 mV
at ff, 14.6 mV at sf and 16.4 mV at fs (the CI run at commit 2c1c252). The
drawn latch nodes carry 9 to 10 fF of wiring, so the latch most likely
regenerates more slowly and the input pair integrates the bitline difference
for longer before it decides, which lowers the share of the latch's own
mismatch. The device contributions were not separated by simulation. The
sigma of 39.1 mV at tt was printed by ``signoff sim signoff/regfile.toml
sa_offset --corner tt`` before the column was drawn, without that wiring. The split over sigma is 23.6 or more at
every corner.

Offset search
-------------

Each seed's offset is found by bisecting a read current injected on one
bitline of port B before sense enable, and reading the bitline difference at
sense enable where the amplifier's decision changes. The search first covers
plus or minus 2 uA in five runs and keeps the bitline difference of every
run, so the two ends of the last bracket give the offset without a run of its
own. Only a seed whose decision never changes within 2 uA is searched again
over plus or minus 8 uA in ten runs. The earlier search took ten runs over
8 uA and an eleventh at the midpoint, so a seed now takes five runs in place
of eleven.

Against the CI run at commit 2c1c252, which used the earlier search, the
30 seeds moved by at most 0.20 mV at tt and 0.17 mV at ss, and the sigma
moved from 16.17 to 16.20 mV at tt and from 13.13 to 13.12 mV at ss
(``signoff sim signoff/regfile.toml sa_offset --corner tt``, and ``--corner
ss``). The ss run took 357 s of CPU time for its 30 seeds against 516 s, and
the tt run 348 s, timed with ``/usr/bin/time -v``.

The search first took seven runs over 2 uA. Once the routed control logic
had made every slice bench slower, it was cut to six and then to five runs to
keep CI within its CPU time. ``signoff sim signoff/regfile.toml sa_offset
--corner tt`` gave a sigma of 16.195 mV with seven runs, 16.194 mV with six
and 16.130 mV with five, and took 348 s, 274 s and 214 s of CPU time (the
last two with other runs on the machine). With five runs the bracket is
125 nA wide, about 3 mV of input, and its midpoint is within 1.6 mV of each
seed's offset.
