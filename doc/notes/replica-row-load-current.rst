The replica rows drew a read current from the stand-in supply
=============================================================

The slice feeds its stand-in loads (the word-line and control-line loads of
the other 28 columns, and the four cells on each replica word line) from a
supply pin of their own, ``VDD_LOAD``. The power bench summed the row supply
and eight times the three column supplies, and the leakage bench the same,
so neither counted ``VDD_LOAD``, and nothing showed what it drew.

Fault
-----

``netlist/gen_netlists.py`` wrote the eight replica-row cells
(``xrduma0`` to ``xrduma3``, ``xrdumb0`` to ``xrdumb3``) with all four
bitlines and their supply on ``VDD_LOAD``. While a replica word line is high,
for the whole CLK-high half of every cycle, the access device on each cell's
low node conducts from its bitline at VDD to ground through the pull-down.
That is a read current in eight cells, on a pin that should carry only the
charge of the stand-in gates and wires.

The power bench now adds ``VDD_LOAD`` once to ``power_mw`` (the stand-in
loads already stand for the other 28 columns, so they are not scaled) and
prints it as ``load_mw``. The leakage bench adds it to the standby total and
prints it as ``loads_ua``. On the netlist with the fault:

- ``signoff sim signoff/regfile.toml power --corner tt``: ``rows_mw =
  0.3902``, ``columns_mw = 1.1819``, ``load_mw = 0.30887``, ``power_mw =
  1.881``, against the 1.6 mW limit. Every read was correct.
- ``signoff sim signoff/regfile.toml leakage --corner ff``: ``loads_ua =
  0.044498``, ``leakage_ua = 2.5375``.

Fix
---

A replica row is drawn in an array without bitline contacts, so the
generator now gives each replica cell's four bitline pins nodes of their own
(``rduma0_bla`` and so on) that nothing else touches. The access gates still
load the replica word line as before, so sense-enable timing stays, and the
cells draw no read current. The model bench's path deck
(``rfmeas/model_decks.py``) had the same four cells a port and was mended
the same way.

With its bitlines left open, a replica cell had nothing that tipped it out
of its balanced point in a simulation. ``signoff sim crossings/regfile.toml
leakage --corner ff_hot_low,ss_passives_bcs,ff_passives_wcs`` printed
``loads_ua = 31.468`` at ``ff_hot_low`` and ``6.8547`` at
``ss_passives_bcs``: the eight cells sat with both nodes at 0.506 V, which
one replica cell alone in an operating point at ss, 1.08 V and 0 C also
showed, drawing 0.86 uA of crowbar current each. A real cell settles to one
side at once, so the generator now starts each replica cell holding 0 with
an ``.ic`` line inside ``rf_slice`` (ngspice expands it with the instance),
and the model's path deck does the same.

After both fixes, on the regenerated netlist at commit c7dcee2:

- ``power --corner tt``: ``rows_mw = 0.39018``, ``columns_mw = 1.1819``,
  ``load_mw = 0.00018973``, ``power_mw = 1.5723``.
- ``leakage --corner ff``: ``loads_ua = 0.036048``, ``leakage_ua =
  2.5291``. Every standby check held.
- ``leakage`` at the crossings: ``loads_ua`` 0.0217 at ``ff_hot_low``,
  0.00072 at ``ss_passives_bcs`` and 0.036 at ``ff_passives_wcs``.
- ``access --corner tt``: read access 1.676 ns (85 C), write 0.279 ns,
  smallest split 417.7 mV, precharge interlock 110 ps, every read correct;
  the same figures as before the fix to within 1%.

What is left
------------

Standby with every supply counted is 2.529 uA, within the specification's
3.0 uA but 29 nA over the architecture's standby budget of 2.5 uA.

The slice holds four of the 32 cells on each replica word line; the other 28
are gate loads in ``rf_wl_load`` and leak nothing there. A copy of the slice
with the eight replica cells on a supply of their own, run through the
leakage bench at ff, gave 11.0 nA for the eight, so the 56 cells that the
slice leaves out would add about 77 nA, which is not in the bench's figure.
