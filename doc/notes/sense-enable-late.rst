Sense enable fires after the bitline has nearly discharged
==========================================================

The smallest bitline split at sense enable is 930 mV at tt and 749 mV at
ss, the smallest corner, against about 230 mV that six offset sigmas need
(``signoff sim signoff/regfile.toml access --corner tt`` and ``ss``, and the
same figures from ``signoff run`` in CI). The cell read current with minimum access devices is larger
than the budget assumed, so the low bitline falls by 1 V within about 400 ps
of the word line, while the replica word line and the two-stage NMOS stack
of ``rf_delay_chain`` add about 350 ps before ``sae`` rises.

Every read is correct and the read access row is met at all five corners,
so the chain is left as it is for the first cut. The
surplus split is access time that can be recovered later by shortening the
slow stage of the chain, with the split held above six offset sigmas at sf.

The chain was later rebuilt around a replica bitline, which moved sense
enable earlier and made its slow edge an NMOS pull-down. The note on the
read-path repairs gives the splits that followed.
