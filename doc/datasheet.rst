phaseport-regfile datasheet
===========================

phaseport-regfile is a 16-word by 32-bit register file for IHP SG13G2 at
1.2 V, built from 8T dual-port cells of sg13_lv devices. Port A reads or
writes one word in every clock cycle, and port B reads one word in the same
cycle. Every column has its own current-latch sense amplifier on each port,
with the bitlines on the gates of the input pair, so there is no column
multiplexer and the latch never loads a bitline. Sense enable on each port
comes from a replica word line that discharges a replica bitline through four
replica read paths. The macro is made for the RISC-V core of an implantable
device, so it is designed for low standby current and for reads that stay
correct while the neighbouring core bounces the supply.

Where the figures come from
---------------------------

Every timing and power figure is from the transistor-level slice in ngspice:
all 16 rows, bits 0 to 3, and the gate and wire loads of the other 28
columns. In every slice bench the column periphery (``rf_column_periphery``)
is extracted from its drawn layout, and the cells, decoders, clock
generators, sense-enable chains and control stay schematic with estimated
wire loads. Such figures are labelled *extracted column* below. Figures of a
block alone on its schematic are labelled *schematic*. Only the section on the
real-number model quotes the model, and it says so.

Note that ``signoff sim`` prints every slice figure as measured "on the
schematic", because it labels a row by the configuration rather than by the
cells that it extracted. The slice benches extract the column from
``build/gds/rf_column_periphery.gds``, so you must run ``make layout`` before
any bench.

Each table names the run that printed it. A run named "CI at dd07b50" is
the CI run of ``bash .ci/run`` on a clean clone at commit dd07b50, whose
values are in ``build/signoff/regfile/spec/values.csv`` and
``build/signoff/column/spec/values.csv`` of that clone, with each bench's
log and record in the run folders beside them. A run named by its command
(``signoff sim signoff/regfile.toml BENCH --corner C``, ``make timing`` or
``make noise``) was made on the same commit outside CI, one bench at one
corner at a time unless the command names several, or on the commit that the
table names.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 56

   * - Port
     - Direction
     - Width
     - Function
   * - ``CLK``
     - in
     - 1
     - The rising edge starts an access on both ports
   * - ``RST_N``
     - in
     - 1
     - Low holds both ports idle (no word line, no write)
   * - ``A_CE``, ``B_CE``
     - in
     - 1 each
     - Port enable, captured at the rising edge
   * - ``A_WE``
     - in
     - 1
     - 1 writes ``A_DIN``, 0 reads, captured at the rising edge
   * - ``A_ADDR``, ``B_ADDR``
     - in
     - 4 each
     - Word address, captured at the rising edge
   * - ``A_DIN``
     - in
     - 32
     - Write data, captured at the rising edge of a write cycle
   * - ``A_DOUT``, ``B_DOUT``
     - out
     - 32 each
     - Tristate read data into 50 fF, held by a weak keeper between reads
   * - ``VDD``, ``VSS``
     - supply
     -
     - 1.2 V nominal

Operating conditions
--------------------

The macro is specified from 1.08 V to 1.32 V and from 0 C to 85 C. It is
signed off at the five corners below, and read and write times are also taken
at 0 C and at 85 C at every corner. The slow corner is cold, because that
leaves the least headroom, and sf and fs cover the cell's write and read
ratios.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - ss
     - ss
     - 1.08 V
     - 0 C
     - wcs
   * - ff
     - ff
     - 1.32 V
     - 85 C
     - bcs
   * - sf
     - sf
     - 1.08 V
     - 0 C
     - typical
   * - fs
     - fs
     - 1.32 V
     - 85 C
     - typical

``doc/crossings.rst`` gives the results at the crossings of these ranges
(fast and hot at low supply, and passives against transistors).

Clock cycle
-----------

The address and control latches are transparent while ``CLK`` is low and
close at the rising edge, which captures ``A_CE``, ``B_CE``, ``A_WE``, both
addresses and, in a write cycle, ``A_DIN``. The edge then turns precharge off
on both ports and opens the selected word lines. Each port's replica word
line fires its sense amplifiers, and every amplifier drives its output as soon
as its latch has decided. The output stays driven until sense enable falls,
1.1 to 2.3 ns after ``CLK`` falls. From then until the next read on that port
the weak keeper holds the output at the value that was read, so a port with
its enable low, and port A in a write cycle, keep their last read data.
Port A's amplifiers do not fire in a write cycle.

In a write, the write driver pulls one bitline of each pair low while the
other is held at VDD, and the cell flips while the word line is open. The
write completes in the same cycle, and a read of that word on either port in
the next cycle returns the new data.

The table gives clock to output for every corner. Read access is the time
from the rising ``CLK`` edge to the slowest output crossing VDD/2 into 50 fF.
The earliest output change is the soonest that any output left its previous
level by 10% of VDD after an edge, so the previous data is valid until then.
Write is the time from the word line to the cell flipping at VDD/2, with
port B reading the same row.

.. list-table:: Clock to output and write, extracted column, CI at dd07b50
   :header-rows: 1

   * - Corner
     - Read access, 0 C
     - Read access, 85 C
     - Earliest output change (0 C / 85 C)
     - Write, 0 C
     - Write, 85 C
   * - tt
     - 1.556 ns
     - 1.676 ns
     - 1.34 / 1.43 ns
     - 0.267 ns
     - 0.279 ns
   * - ss
     - 2.483 ns
     - 2.576 ns
     - 2.09 / 2.20 ns
     - 0.458 ns
     - 0.464 ns
   * - ff
     - 1.074 ns
     - 1.192 ns
     - 0.92 / 1.03 ns
     - 0.173 ns
     - 0.186 ns
   * - sf
     - 2.010 ns
     - 2.111 ns
     - 1.70 / 1.79 ns
     - 0.372 ns
     - 0.378 ns
   * - fs
     - 1.261 ns
     - 1.393 ns
     - 1.08 / 1.21 ns
     - 0.204 ns
     - 0.220 ns
   * - Limit
     - 4.0 ns (stretch 3.0 ns)
     - 4.0 ns (stretch 3.0 ns)
     -
     - 1.5 ns
     - 1.5 ns

Read access and write are ``read_ns`` and ``write_ns`` of the access bench
at 0 C and 85 C. The earliest output change was read from the ``access.dat``
records of the same runs, over every cycle after the first. Every read of
these runs was correct (``errors = 0``), and the stretch limit of 3.0 ns is
met at every corner with a 50% duty clock, with 0.42 ns to spare at ss and
85 C.

.. figure:: read_waveform.png

   A port A read of row 15 at tt and 85 C, extracted column: ``CLK``, the far
   end of the word line, both bitlines of bit 0, sense enable and
   ``A_DOUT[0]``. Made from CI at dd07b50 by ``build/venv/bin/python
   doc/plots.py --access
   CLONE/build/signoff/regfile/spec/access/tt_temp_85/access.dat``, where
   ``CLONE`` is that run's clone.

Input timing
------------

``make timing`` finds each input's setup and hold, and the shortest clock
high and low phases, on the slice with the extracted column. For each input
it bisects the time at which that input changes against the rising ``CLK``
edge, in six runs, until the slice reads or writes wrong data, and it keeps
the last time that still worked. Every input and ``CLK`` comes through a kit
inverter with 100 ps ramps, and each time is taken between the ramps at the
inverters' inputs. The resolution is 31 ps for setup, 23 ps for hold and
75 ps for the clock phases. A negative setup means that the input may still
arrive that long after the edge. The address of a write is checked with the
row that it leaves behind read back, so an old word line that opens for a
moment and writes into that row counts as a failure.

.. include:: timing_results.rst

The table was written by ``make timing`` at commit dd07b50, at tt and at ss,
the slowest corner, with the clock cases run again after their port B
check was made to see an address that is not captured (``signoff sim
characterize/regfile.toml clock_high clock_low --corner tt,ss``). The clock
phases are searched from the 5 ns of a 100 MHz clock down. The clock-high
search at tt never failed within its range, so the shortest high phase there
is below 0.28 ns.

.. list-table:: Input timing to design to, worst of tt and ss, extracted column, ``make timing``
   :header-rows: 1

   * - Input
     - Setup before the rising edge
     - Hold after the rising edge
   * - ``A_ADDR``, ``B_ADDR``
     - 0 ns (measured -0.09 ns)
     - 0.30 ns
   * - ``A_CE``, ``B_CE``
     - 0 ns (measured -0.09 ns)
     - 0.32 ns
   * - ``A_DIN``
     - 0.38 ns
     - 0.09 ns
   * - ``A_WE``
     - 1.22 ns
     - 0.23 ns
   * - ``CLK`` high
     - at least 0.35 ns
     -
   * - ``CLK`` low
     - at least 5 ns (50% duty at 100 MHz)
     -

Every hold is shorter than 0.5 ns, so you can change any input from 0.5 ns
after the rising edge. Every setup except that of ``A_WE`` is met by an input
that is stable 0.4 ns before the next edge, and ``A_WE`` must be stable
1.25 ns before it. ``A_WE`` needs the longest setup, because the columns'
data latches open only while ``lat_open`` is high, and ``lat_open`` follows
``A_WE`` through ``rf_ctrl`` and ``rf_lat_driver``, so ``A_WE`` must arrive
in time for the latches to take ``A_DIN``. Do not rely on the negative setups
of the addresses and enables: the flow does not time them, and the model
takes a setup below zero as zero. Keep ``CLK`` low for at least 5 ns.
``make timing`` finds 3.5 ns at ss and 2.08 ns at tt with nominal devices,
but at ss a 3.5 ns low phase fails with device mismatch (wrong reads and
read access above 4.0 ns), because the amplifiers' latch reset starts only
when the delayed sense enable falls (``doc/notes/latch-reset-margin.rst``).

The model bench prints its own setup and hold at every corner
(``doc/notes/model.rst``), from a block run of ``rf_ctrl`` with the column
latches, and the model uses them to flag a violation. They are not the same
figures as these slice results, and the slice results are the ones to
design to.

Same-word write on port A
-------------------------

When port B reads the word that port A writes in the same cycle, port B
returns undefined data in the bits that change, and you must not use them.
The write itself completes, and port B reads the new word in the next cycle.
Port B's bitlines see the cell flip while they develop, so both bitlines of a
changing bit fall, the split at sense enable is small and can have either
sign, and the latch decides slowly. In the access runs, port B's completion
gate (``done``) in that cycle tripped up to 2.1 ns after the edge at tt and up
to 5.7 ns at ss, which is after ``CLK`` has fallen. The bus driver stays
enabled until sense enable falls (6.6 ns after the edge at tt, 7.3 ns at ss),
so a changing bit of ``B_DOUT`` can still move until the end of the
sense-enable pulse.
Treat those bits of ``B_DOUT`` as unknown from the edge of the same-word
cycle until port B's next read, because the keeper holds whatever was driven
last. The access bench changes every bit of the word in that cycle, so these
runs show no bit that keeps its value.

The access bench prints ``same_word_enable_ns``, the latest time after the
edge at which port B's bus driver can still turn on in the same-word cycle:
the latest trip of port B's completion gates, or the fall of sense enable
where none trips.

.. list-table:: Port B in the same-word cycle, extracted column, CI at dd07b50
   :header-rows: 1

   * - Corner
     - ``same_word_enable_ns`` (0 C / 85 C)
     - ``done`` trip in a normal read of the same row (0 C / 85 C)
     - Sense enable falls (0 C / 85 C)
   * - tt
     - 2.10 / 2.03 ns
     - 1.22 / 1.33 ns
     - 6.50 / 6.58 ns
   * - ss
     - 5.68 / 4.11 ns
     - 1.90 / 1.97 ns
     - 7.26 / 7.33 ns
   * - ff
     - 1.18 / 1.26 ns
     - 0.85 / 0.96 ns
     - 6.07 / 6.15 ns
   * - sf
     - 3.81 / 3.09 ns
     - 1.55 / 1.64 ns
     - 6.85 / 6.90 ns
   * - fs
     - 1.43 / 1.51 ns
     - 1.00 / 1.12 ns
     - 6.27 / 6.36 ns

All times are from the rising edge. The first column is
``same_word_enable_ns`` as the access bench printed it. The other two columns
were read from the ``access.dat`` records of the same runs: the latest of
``xsa_b_done`` of bits 0 to 3 at VDD/2 in the read of row 15 in cycle 5, and
``sae_b`` falling through VDD/2 in the same-word cycle.

Power
-----

Read power is the average supply power of the whole macro with both ports
reading alternating data at 100 MHz, with every supply of the slice counted.
The bench scales the slice to the macro as the row supply, plus eight times
the four columns' supplies, plus the stand-in load supply once, since those
loads already stand for the other 28 columns.

.. list-table:: Read power, both ports at 100 MHz, extracted column, at commit c7dcee2
   :header-rows: 1

   * - Corner
     - Whole macro (``power_mw``)
     - Row supply (``rows_mw``)
     - Columns (``columns_mw``)
     - Stand-in loads (``load_mw``)
     - Run
   * - tt
     - 1.572 mW
     - 0.390 mW
     - 1.182 mW
     - 0.0002 mW
     - ``signoff sim signoff/regfile.toml power --corner tt``
   * - ss
     - 1.273 mW
     - 0.312 mW
     - 0.961 mW
     - 0.0002 mW
     - ``signoff sim -j 4 signoff/regfile.toml power --corner ss,ff,sf,fs``
   * - ff
     - 1.965 mW
     - 0.491 mW
     - 1.474 mW
     - 0.0002 mW
     - the same run
   * - sf
     - 1.258 mW
     - 0.313 mW
     - 0.945 mW
     - 0.0002 mW
     - the same run
   * - fs
     - 1.956 mW
     - 0.483 mW
     - 1.473 mW
     - 0.0002 mW
     - the same run
   * - Limit at tt
     - 1.6 mW
     -
     -
     -
     -

The specification's row of 1.6 mW at tt is met with 28 uW (1.7%) to spare.
That margin is thin, and a change that adds wiring to the amplifier or to a
line across the macro can use it up. Power follows the supply, because most
of it is switched capacitance, so the 1.32 V corners are highest, at about
1.96 mW. The specification limits power at tt alone, and ``signoff sim``
still compares the ff and fs lines with 1.6 mW and reports them as missed.
The amplifiers take most of the column power. The stand-in loads draw only
the charge of their gates and wires, because the replica-row cells are drawn
without bitline contacts (``doc/notes/replica-row-load-current.rst``).

Standby current is the current with the clock stopped low, word lines low and
precharge on, at ff, 1.32 V and 85 C. The bench takes the worst of four
standby states (both output levels against both data-latch levels) and splits
it by supply pin, with every supply of the slice counted.

.. list-table:: Standby current at ff, 1.32 V, 85 C, extracted column, ``signoff sim signoff/regfile.toml leakage --corner ff`` at commit c7dcee2
   :header-rows: 1

   * - Supply
     - Blocks
     - Current
   * - Row supply
     - ``rf_ctrl``, ``rf_lat_driver``, both decoders, clock generators and
       sense-enable chains
     - 0.525 uA
   * - Column supply
     - 512 cells and the precharges
     - 1.309 uA
   * - Amplifier supply
     - 64 sense amplifiers
     - 0.557 uA
   * - Write-driver supply
     - 32 write drivers with their data latches
     - 0.102 uA
   * - Stand-in load supply, counted once
     - the word-line and control-line loads of the other 28 columns, and the
       eight replica-row cells of the slice
     - 0.036 uA
   * - Whole macro
     -
     - 2.529 uA (limit 3.0 uA)

The worst state is 0.47 uA inside the specification's 3.0 uA, and 29 nA over
the architecture's standby budget of 2.5 uA. The slice holds four of the 32
cells on each replica word line, and the other 56 replica-row cells of the
macro are not in this figure. Eight replica cells on a supply of their own
leaked 11.0 nA in the same bench, so the 56 would add about 77 nA, to about
2.61 uA.

Area
----

Only the column periphery is drawn. The cell array is taken from the cell
pitch, and the row periphery and ``rf_ctrl`` are estimates, so the total is
an estimate as well.

.. list-table::
   :header-rows: 1

   * - Part
     - Basis
     - Area
     - Source
   * - One column periphery
     - 3.00 um by 131.6 um
     - 394.85 um2
     - drawn
   * - 32 column peripheries
     - 96.0 um by 131.6 um at the 3.0 um pitch
     - 12,635 um2
     - drawn, repeated
   * - Cell array
     - 512 cells at 3.0 um by 2.0 um, 96.0 um by 32.0 um
     - 3,072 um2
     - cell pitch
   * - Decoders, clock generators, sense-enable chains and ``rf_lat_driver``
     - 470 devices at the drawn column's 3.32 um2 per device
     - 1,560 um2
     - estimated
   * - ``rf_ctrl``
     - 17 kit cells, 359.3 um2 of cell area at an assumed 70% placement density
     - 513 um2
     - estimated
   * - Whole macro
     - sum of the parts
     - about 17,800 um2 (0.018 mm2)
     - estimated

The area of the drawn column is ``rf_column_periphery.area_um2`` of
``signoff run signoff/column.toml`` in CI at dd07b50, and its height is
printed by ``make layout``. The column is drawn to the cell's 3.0 um pitch,
with its NWell ending on both cell edges, so abutted columns share the well.
The array stays schematic, so its area assumes a cell of 3.0 um by 2.0 um
that has not been drawn. The custom row periphery is estimated from its
device count, taken flat from the schematics in ``cells/`` (two
``rf_row_decoder`` of 187 devices, two ``rf_clock_gen`` of 36, two
``rf_delay_chain`` of 10 and one ``rf_lat_driver`` of 4), at the density of
the drawn column, whose 119 devices take 394.85 um2 with their wiring.
``rf_ctrl`` is kit cells, and its cell count and cell area are ``cells`` and
``cell_area_um2`` of the flow bench in CI at dd07b50. The total leaves out
the white space of a floorplan and the wiring between blocks. Note that the
column periphery is about 70% of the macro, because it is 131.6 um tall
against an array of 32 um.

.. figure:: rf_column_periphery.png

   The column periphery as drawn from the kit's device cells, 3.00 um by
   131.6 um. Made by ``make layout-png``.

Design choices at 1.2 V
-----------------------

Latch headroom
~~~~~~~~~~~~~~

The amplifier stacks four devices from VDD to ground: latch PMOS, latch NMOS,
input pair and tail. The input pair's gates sit on the bitlines, which are
precharged to VDD, and the tail's gate is sense enable at VDD. Both devices
are therefore driven hard, run in the linear region and drop only a few
millivolts, so almost the whole supply is left for the latch. The latch
regenerates only when both its devices conduct at the balance point, so the
margin is VDD less that drop and the two latch thresholds.

.. list-table:: Stack at the latch's balance point, schematic amplifier
   :header-rows: 1

   * - Corner
     - VDD
     - Bitline common mode
     - Input pair and tail drop
     - Latch PMOS threshold
     - Latch NMOS threshold
     - Left for the latch
   * - ss, 0 C
     - 1.08 V
     - 1.080 V (precharged)
     - 11.5 mV
     - 442 mV
     - 452 mV
     - 175 mV
   * - ss, 0 C
     - 1.08 V
     - 0.913 V (334 mV split)
     - 13.3 mV
     - 442 mV
     - 452 mV
     - 173 mV
   * - sf, 0 C
     - 1.08 V
     - 1.080 V
     - 20.7 mV
     - 369 mV
     - 426 mV
     - 265 mV
   * - tt, 27 C
     - 1.20 V
     - 1.200 V
     - 35.7 mV
     - 381 mV
     - 387 mV
     - 397 mV
   * - ff, 85 C
     - 1.32 V
     - 1.320 V
     - 84.1 mV
     - 293 mV
     - 303 mV
     - 640 mV

Each line is an operating point of ``rf_sense_amp`` alone with sense enable
high and both bitlines held at the common mode, so the latch rests at its
balance point. The thresholds are the PSP model's ``vth`` of each device at
that point. The deck below was run at commit dd07b50 with ``ngspice -b``
and a ``.spiceinit`` that loads the kit's OSDI models, with the corner,
temperature, supply and bitline level changed for each line. The common mode of 0.913 V is VDD less
half the smallest split at ss (334 mV from the access bench at ss in CI at
dd07b50).

.. code-block:: spice

   Sense-amplifier stack at the balance point
   .lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
   .temp 0
   .param vdd=1.08
   .include cells/rf_sense_amp.spice
   xsa bl bl_n sae dout vdd 0 rf_sense_amp
   vdd vdd 0 {vdd}
   vsae sae 0 {vdd}
   vbl bl 0 1.08
   vbln bl_n 0 1.08
   cout dout 0 50f
   .nodeset v(xsa.sl)=0.6 v(xsa.sl_n)=0.6
   .control
   op
   print v(xsa.sl) v(xsa.src) v(xsa.tail)
   print @n.xsa.xlatp.nsg13_lv_pmos[vth] @n.xsa.xlatn.nsg13_lv_nmos[vth]
   .endc
   .end

At 1.08 V and ss the latch keeps 173 mV above its two thresholds, which is
the tightest case. The margin moves nearly one for one with the supply, and the
bitline common mode barely changes it because the input pair stays in the
linear region.

Sense-enable delay
~~~~~~~~~~~~~~~~~~

Sense enable must track the cell current, so that the split at sense enable
stays above six offset sigmas where the cell is slow (ss and sf) without
wasting access time where it is fast. The slow edge of the chain is the
replica bitline, discharged through four replica read paths built from the
cell's access device, so it is an NMOS pull-down like the cell. The detector
that follows it and the sense-enable driver both rise through PMOS devices.

.. list-table:: Sense-enable timing at each corner's own temperature, extracted column, CI at dd07b50
   :header-rows: 1

   * - Corner
     - CLK to word line
     - Word line to sense enable
     - Ratio to tt
     - Word line to port A bitline 300 mV down
     - Ratio to tt
     - Smallest split at sense enable
   * - tt
     - 401 ps
     - 323 ps
     - 1.00
     - 226 ps
     - 1.00
     - 418 mV
   * - ss
     - 620 ps
     - 491 ps
     - 1.52
     - 420 ps
     - 1.86
     - 334 mV
   * - ff
     - 296 ps
     - 238 ps
     - 0.74
     - 149 ps
     - 0.66
     - 459 mV
   * - sf
     - 506 ps
     - 382 ps
     - 1.18
     - 341 ps
     - 1.51
     - 311 mV
   * - fs
     - 345 ps
     - 293 ps
     - 0.91
     - 175 ps
     - 0.77
     - 497 mV

The split is ``split_mv`` of the access bench at the corner's own
temperature. The times were read from the ``access.dat`` record of the same
run, in the first read of row 15 on both ports (cycle 1): the far end of the
word line and ``sae_a`` at VDD/2, and the slowest of the four falling port A
bitlines 300 mV below VDD. Port A's bitlines carry the write driver and 12 to
14 fF of drawn wiring against 5 to 6 fF on port B (``python3
layout/wire_loads.py build/extracted/rf_column_periphery.spice NET`` after
``signoff extract signoff/column.toml rf_column_periphery``), so port A has
the slower bitline and the smaller split at every corner (311 mV against
489 mV on port B at sf).

The chain does not track the cell fully. From tt to ss it slows by 1.52 times
while the cell slows by 1.86 times. The two PMOS edges of the detector and
driver are the likely cause, although the stages were not timed one by one.
At sf the PMOS devices are fast and the cell is slow, so sf gives the
smallest split. Even there the split is 17.3 offset sigmas of the same
corner, against the six that the specification requires, as the figure below
shows.

.. list-table:: Split against offset sigma, extracted column, CI at dd07b50
   :header-rows: 1

   * - Corner
     - Smallest split
     - Offset sigma, 30 seeds
     - Split in offset sigmas
   * - tt
     - 417.8 mV
     - 19.85 mV
     - 21.0
   * - ss
     - 334.3 mV
     - 15.60 mV
     - 21.4
   * - ff
     - 459.1 mV
     - 21.25 mV
     - 21.6
   * - sf
     - 311.3 mV
     - 17.99 mV
     - 17.3
   * - fs
     - 497.4 mV
     - 20.42 mV
     - 24.4
   * - Limit
     -
     -
     - 6

The smallest ratio, 17.3 at sf, is still almost three times the six
sigmas that the specification requires.

.. figure:: split_offset.png

   Smallest bitline split at sense enable against six sense-amplifier offset
   sigmas (30 seeds) at each corner, extracted column. Made from CI at
   dd07b50 by ``build/venv/bin/python doc/plots.py --values
   CLONE/build/signoff/regfile/spec/values.csv``, where ``CLONE`` is that
   run's clone.

The drawn column is also simulated alone from its extracted netlist, without
mismatch, by the column bench of ``signoff/column.toml``. It finds each
port's nominal offset, which the split rows cannot see, and the larger of
the two is held to 10 mV. The same bench then reads once with the full input
on both ports and prints the completion gate's trip level, which is the
falling latch node's voltage at the moment ``done`` crosses VDD/2.

.. list-table:: Drawn column alone, extracted column, CI at dd07b50
   :header-rows: 1

   * - Corner
     - Nominal offset, larger of both ports
     - Trip level, port A (``done_trip_a_mv``)
     - Trip level, port B (``done_trip_b_mv``)
   * - tt
     - 1.73 mV
     - 322.2 mV
     - 274.7 mV
   * - ss
     - 2.48 mV
     - 220.9 mV
     - 194.3 mV
   * - ff
     - 4.62 mV
     - 452.0 mV
     - 380.9 mV
   * - sf
     - 1.91 mV
     - 279.5 mV
     - 245.9 mV
   * - fs
     - 3.72 mV
     - 393.6 mV
     - 327.8 mV
   * - Limit
     - 10 mV
     -
     -

Cell ratios with both ports open
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When both ports read one row, the pull-down of the low node fights two
access devices at once. The cell uses minimum access devices (0.15 um), a
pull-down of 0.50 um, which is 3.3 times one access device and 1.7 times the
two together, and a pull-up of 0.15 um at L = 0.22 um, which keeps the cell
writable at sf and its leakage low. The read static noise margin with both
ports open is the figure that this ratio sets.

.. list-table:: Read SNM with both ports open, schematic cell, CI at dd07b50
   :header-rows: 1

   * - Corner
     - Mean minus 3 sigma, 1.08 V
     - Mean minus 3 sigma, 1.32 V
     - Nominal at the corner's own supply
   * - tt (27 C)
     - 131.7 mV
     - 142.0 mV
     - 174.1 mV (1.20 V)
   * - ss (0 C)
     - 176.4 mV
     - 194.4 mV
     - 214.0 mV (1.08 V)
   * - ff (85 C)
     - 70.5 mV
     - 68.3 mV
     - 105.5 mV (1.32 V)
   * - sf (0 C)
     - 168.8 mV
     - 182.7 mV
     - 206.8 mV (1.08 V)
   * - fs (85 C)
     - 80.3 mV
     - 83.5 mV
     - 120.2 mV (1.32 V)
   * - Limit
     - 40 mV
     - 40 mV
     -

The two statistical columns are from CI at dd07b50 (200 seeds at each corner
and supply). The nominal column was printed as ``rsnm_mv`` by ``signoff sim
signoff/regfile.toml snm --corner C --samples 0``. The margin is smallest at
ff and fs, where the strong access devices lift the low node most, and it
changes little with the supply.

.. figure:: snm_butterfly.png

   Read butterfly of one cell with both ports open at tt, 1.20 V, 27 C,
   schematic. Made by ``signoff sim signoff/regfile.toml snm --corner tt
   --samples 0`` and then ``build/venv/bin/python doc/plots.py --snm
   build/signoff/regfile.sim.snm/spec/snm/tt/snm_curves.txt``.

Stability and noise
-------------------

The macro has no feedback amplifier and no self-biased block, so no
stability or start-up figure applies.

The sense amplifier's noise is an estimate from a small-signal ``.noise``
analysis, because ngspice has no periodic noise analysis and its devices are
silent in a transient. ``make noise`` runs ``benches/sa_noise.sp`` at the
five corners. It covers the input pair and tail with the bitlines 100 mV below
VDD, integrated from 1 MHz to 2.5 GHz, the noise bandwidth of a 200 ps
integration. The latch is left out because it has no stable operating point
while it decides.

.. list-table:: Input-referred noise against offset, schematic input pair and extracted column
   :header-rows: 1

   * - Corner
     - Noise, rms (estimate)
     - Offset sigma, 30 seeds
     - Noise and offset together
     - Split over the two together
   * - tt
     - 2.68 mV
     - 19.9 mV
     - 20.0 mV
     - 20.9
   * - ss
     - 1.78 mV
     - 15.6 mV
     - 15.7 mV
     - 21.3
   * - ff
     - 4.27 mV
     - 21.2 mV
     - 21.7 mV
     - 21.2
   * - sf
     - 1.87 mV
     - 18.0 mV
     - 18.1 mV
     - 17.2
   * - fs
     - 4.04 mV
     - 20.4 mV
     - 20.8 mV
     - 23.9

The noise column was printed by ``make noise`` (``noise_mv``). The offset
sigma and the split are from CI at dd07b50 (``sa_offset`` and ``access``
benches on the extracted column), and the two are added as independent
sigmas. The noise is at most a fifth of the offset sigma (at ff) and raises
the combined sigma by at most 2.0%, so the split stays above 17 sigmas at
every corner.

Real-number model
-----------------

``model/rf_regfile.sv`` is a real-number SystemVerilog model of the whole
macro with the macro's ports. Compile it with ``rtl/rf_ctrl.sv``, which it
instantiates for the capture latches, and give it the parameters of one
corner, as ``model/params_tt.svh`` holds them for tt (``iverilog -g2012``
reads both). Its read access is the sum of CLK to word line, word line to
sense enable, the latch's resolution and the output stage into 50 fF. The
bitline split at sense enable sets the resolution time and whether a read is
correct, and a read whose split is below six offset sigmas returns X. Port B
returns X in the bits that a same-word write on port A changes, and an input
that moves inside its setup and hold window gives X on that port's outputs.
``doc/notes/model.rst`` gives the equations and where each parameter comes
from. The model's offset sigma is typed in as 21.2 mV
(``SIGMA_OFFSET_MV``), the largest sigma of the ``sa_offset`` bench in CI at
dd07b50 (at ff). The model's own split (``split_mv`` of the model bench) is
at least 514 mV at every corner, far above six sigmas.

The model bench (``signoff sim signoff/regfile.toml model --corner C``) sets
the parameters from block runs at the corner, simulates the model in Icarus,
and compares its read access time with one read of the transistor-level
slice at the same corner. The specification holds the difference to 15%.
The table gives ``model_read_ns``, ``slice_read_ns`` and
``access_error_pct`` as the model bench printed them.

.. list-table:: Model against transistors, read access, extracted column, CI at dd07b50
   :header-rows: 1

   * - Corner
     - Model
     - Transistors
     - Error
   * - tt
     - 1.522 ns
     - 1.633 ns
     - 6.83%
   * - ss
     - 2.357 ns
     - 2.577 ns
     - 8.55%
   * - ff
     - 1.140 ns
     - 1.213 ns
     - 6.03%
   * - sf
     - 1.913 ns
     - 2.075 ns
     - 7.79%
   * - fs
     - 1.340 ns
     - 1.421 ns
     - 5.69%

Use the model for the logic around the macro and for long records, such as
the March C- and the random traffic of ``doc/notes/model-records.rst``, which
read back correctly. Its energy per read comes from a block run with one
cell and lumped bitlines in each column (``e_read_pj``, 9.90 pJ a cycle of
both ports at tt in CI at dd07b50, 0.99 mW at 100 MHz), well below the power
bench's 1.572 mW, so take power from the power table above and not from the
model.

Control logic
-------------

The capture latches and the data-latch clock (``rtl/rf_ctrl.sv``) go through
the kit's stock OpenROAD flow, and the slice simulates SPICE typed from the
routed netlist. The macro drives and loads every port of the block itself,
so the flow places no port buffers and no clock tree above the two leaf
buffers of the latch enable. The columns' data-latch clock (``lat_open``,
about 400 fF) is driven outside the block by the hand-sized
``rf_lat_driver`` on the row supply. ``doc/notes/control-flow.rst`` gives
the settings.

.. list-table:: Stock flow on rf_ctrl, flow bench, CI at dd07b50
   :header-rows: 1

   * - Figure
     - Result
   * - Routing and antenna violations
     - 0
   * - Worst setup slack, slow and fast Liberty with a 5% derate
     - 0.4462 ns
   * - Worst hold slack, slow and fast Liberty with a 5% derate
     - 0.0353 ns
   * - Cells
     - 17 (11 reset latches), 359.3 um2 of cell area

The worst hold slack is thin. It is the ``lat_open`` port against its output
delay of 0 ns at the fast corner, which only asks that ``lat_open`` does not
fall before the rising edge, and ``rf_lat_driver`` adds its own delay behind
the port. Note that the flow times the latches against their own enable, not
against the word-line gate of the clock generators. The setup and hold in the
section on input timing are the ones to design to.
