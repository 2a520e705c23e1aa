Port B bitlines carry twice their estimated load
================================================

Port B's bitlines cross the write driver and port A's amplifier on Metal5,
between the Metal5 supply lines. The extracted column gives each of them
about 33 fF (``blb`` 16.3 fF to ``vss``, ``blb_n`` 16.7 fF to ``vdd`` and
15.1 fF between the two), while port A's bitlines carry about 10 fF
(``signoff extract signoff/column.toml rf_column_periphery``). The slice
was sized for 12 fF to 15 fF on every bitline, so port B would read more
slowly than port A once the extracted column is used in the slice.

The pass-through should run on a layer and at a pitch that keep it at
least 0.5 um from the supply lines and from each other, or the port B
amplifier should move above port A's so that no bitline crosses another
block. The slice benches have not been run on the extracted column yet.
