Data latches at the start of a bench
====================================

Once the columns' data latches opened only for a write, the leakage bench at
ff (``signoff sim signoff/regfile.toml leakage --corner ff``) printed
1,247 uA on the write-driver supply in the two standby states with A_DIN low,
and standby_leakage failed. The bench never writes, so the latches never
opened, and the operating point left them at mid-rail with both inverters of
each latch conducting. The other states happened to settle at a rail.

Every bench now holds A_WE high from time zero until the first input change
at 0.5 ns, while reset is still low, so the data latches take A_DIN before
the first cycle and start at a rail. Reset keeps the captured write enable
low, so no write takes place. With this the same command printed 2.449 uA
(write drivers 0.10 uA), against 2.44 uA before the clock gating.
