Read speed on the extracted column
==================================

With the slice benches on the extracted column, the access bench at tt
(``signoff sim signoff/regfile.toml access --corner tt``) read in 2.01 ns at
85 C against 1.18 ns on the schematic. The amplifier's internal nodes carried
their wiring along the seven Metal2 tracks over the whole amplifier, and every
track had a switching neighbour at the 0.21 um space. The extracted loads
(``python3 layout/wire_loads.py`` after ``signoff extract signoff/column.toml
rf_column_periphery``) were these.

+-----------------+-------------+----------------------------------------+
| Net (port A)    | Wiring (fF) | Largest coupling (fF)                  |
+=================+=============+========================================+
| ``sl``          | 11.2        | ``dn_n`` 4.5                           |
+-----------------+-------------+----------------------------------------+
| ``sl_n``        | 11.3        | ``up_n`` 4.8                           |
+-----------------+-------------+----------------------------------------+
| ``done``        | 11.0        | ``sae`` 4.8, ``up_n`` 4.1              |
+-----------------+-------------+----------------------------------------+
| ``up_n``        | 13.3        | ``sl_n`` 4.8, ``done`` 4.1             |
+-----------------+-------------+----------------------------------------+
| ``dn_n``        | 17.5        | ``sae_d`` 4.7, ``sl`` 4.5, ``dn`` 3.0  |
+-----------------+-------------+----------------------------------------+
| ``sae``         | 24.0        | ``sae_d`` 5.0, ``done`` 4.8            |
+-----------------+-------------+----------------------------------------+

The fix keeps the floorplan and moves the long runs to Metal3, where the
neighbours are few. Each net keeps a Metal2 landing pad and a Via2 at every
point that it connects, and a Metal3 line joins them.

* ``sl`` and ``sl_n`` run on Metal3 over their whole span. They drop to Metal2
  for 1 um where the ``sae`` control line crosses on Metal3.
* ``dn_n`` runs on Metal3 below the latch, beside ``sae_d``.
* ``sae`` runs on Metal3 from its control line down to the well tie above the
  bus driver.
* The tap rails between the amplifier's NMOS and PMOS rows jog to their Metal5
  supply lines on Metal4, so the risers pass them.

``up_n`` and ``dn_n`` stay on Metal2 beside the latch nodes, because they keep
the latch's neighbourhood symmetric (see column-latch-coupling.rst).

+-----------------+------------------+-----------------+
| Net (port A)    | First cut (fF)   | Now (fF)        |
+=================+==================+=================+
| ``sl``          | 11.2             | 9.4             |
+-----------------+------------------+-----------------+
| ``sl_n``        | 11.3             | 9.1             |
+-----------------+------------------+-----------------+
| ``done``        | 11.0             | 8.4             |
+-----------------+------------------+-----------------+
| ``up_n``        | 13.3             | 10.6            |
+-----------------+------------------+-----------------+
| ``dn_n``        | 17.5             | 10.4            |
+-----------------+------------------+-----------------+
| ``dn``          | 4.6              | 2.9             |
+-----------------+------------------+-----------------+
| ``sae``         | 24.0             | 16.9            |
+-----------------+------------------+-----------------+

Port B's amplifier has the same loads within 0.5 fF. The slice's access
bench at tt on the extracted column gives these figures.

+-------------------+-----------+-----------+-------------+-------------+
| Figure            | Schematic | First cut | Metal3 runs | 1.0 um tail |
+===================+===========+===========+=============+=============+
| read_ns, 85 C     | 1.18      | 2.01      | 1.78        | 1.74        |
+-------------------+-----------+-----------+-------------+-------------+
| read_ns, 0 C      | 1.11      | 1.86      | 1.64        | 1.60        |
+-------------------+-----------+-----------+-------------+-------------+
| split_mv, 85 C    | 624       | 305       | 293         | 294         |
+-------------------+-----------+-----------+-------------+-------------+
| write_ns, 85 C    | 0.155     | 0.228     | 0.230       | 0.230       |
+-------------------+-----------+-----------+-------------+-------------+
| interlock_ps      | 120       | 120       | 120         | 120         |
+-------------------+-----------+-----------+-------------+-------------+

The tail was then widened from 0.6 um to 1.0 um. With it,
``signoff sim signoff/regfile.toml leakage --corner ff`` gives 2.42 uA for the
macro (amplifiers 0.50 uA), and ``signoff sim signoff/regfile.toml sa_offset
--corner tt`` gives a sigma of 16.2 mV over 30 seeds. The sigma with the 0.6 um
tail was not measured on the extracted column.

The split fell by 11 mV because the lighter ``sae`` line rises earlier. It is
set by port A's bitlines (column-port-b-bitline-load.rst) and is below the
eight offset sigmas (312 mV) that the architecture aims at, though above the
specification's six.

The read is still slow. In the slowest read before the tail change (port B
at 85 C, timed from the access bench's record at 85 C) sense enable
comes 649 ps after the clock, ``done`` 702 ps after sense enable even with a
627 mV split, and the output 427 ps after ``done``. The latch node falls
through the latch NMOS, the input pair at L = 0.5 um and the 0.6 um tail, and
``done`` rises through a 0.7 um PMOS into 8 fF of wiring. The wider tail took
only 40 ps off. The next steps are a stronger completion-gate PMOS, checked
against the leakage row (0.08 uA left below 2.5 uA), and a shorter
amplifier with devices side by side, which would also
shorten port A's bitlines.
