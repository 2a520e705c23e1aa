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

Each table names the run that printed it. A run named ``signoff sim
signoff/regfile.toml BENCH --corner C`` was made on the design at commit
db48e10, one bench at one corner at a time. A run named "CI at 2c1c252" is the CI run of ``bash
.ci/run`` on a clean clone at commit 2c1c252, whose values are in
``build/signoff/regfile/spec/values.csv`` of that clone.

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
1.1 to 2.4 ns after ``CLK`` falls. From then until the next read on that port
the weak keeper holds the output at the value that was read, so a port with
its enable low, and port A in a write cycle, keep their last read data. Port A's amplifiers do not fire in a write cycle.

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

.. list-table:: Clock to output and write, extracted column
   :header-rows: 1

   * - Corner
     - Read access, 0 C
     - Read access, 85 C
     - Earliest output change (0 C / 85 C)
     - Write, 0 C
     - Write, 85 C
   * - tt
     - 1.778 ns
     - 1.917 ns
     - 1.54 / 1.68 ns
     - 0.264 ns
     - 0.283 ns
   * - ss
     - 2.816 ns
     - 2.933 ns
     - 2.42 / 2.55 ns
     - 0.451 ns
     - 0.471 ns
   * - ff
     - 1.227 ns
     - 1.359 ns
     - 1.07 / 1.19 ns
     - 0.176 ns
     - 0.189 ns
   * - sf
     - 2.288 ns
     - 2.395 ns
     - 1.97 / 2.07 ns
     - 0.367 ns
     - 0.376 ns
   * - fs
     - 1.449 ns
     - 1.599 ns
     - 1.27 / 1.40 ns
     - 0.202 ns
     - 0.219 ns
   * - Limit
     - 4.0 ns (stretch 3.0 ns)
     - 4.0 ns (stretch 3.0 ns)
     -
     - 1.5 ns
     - 1.5 ns

Read access and write were printed as ``read_ns`` and ``write_ns`` by
``signoff sim signoff/regfile.toml access --corner C`` for each corner. The
earliest output change was read from the ``access.dat`` records of the same
runs, over every cycle after the first. Every read of these runs was correct
(``errors = 0``), and the stretch limit of 3.0 ns is met at every corner.

.. figure:: read_waveform.png

   A port A read of row 15 at tt and 85 C, extracted column: ``CLK``, the far
   end of the word line, both bitlines of bit 0, sense enable and
   ``A_DOUT[0]``. Made by ``signoff sim signoff/regfile.toml access --corner
   tt`` and then ``build/venv/bin/python doc/plots.py --access
   build/signoff/regfile.sim.access/spec/access/tt_temp_85/access.dat``.

Input timing
------------

``make timing`` finds each input's setup and hold, and the shortest clock
high and low phases, on the slice with the extracted column. For each input
it bisects the time at which that input changes against the rising ``CLK``
edge, in six runs, until the slice reads or writes wrong data, and it keeps
the last time that still worked. Every input and ``CLK`` comes through a kit
inverter with 100 ps ramps, and each time is taken between the ramps at the
inverters' inputs. The resolution is 31 ps for setup, 23 ps for hold and
44 ps for the clock phases. A negative setup means that the input may still
arrive that long after the edge. The address of a write is checked with the
row that it leaves behind read back, so an old word line that opens for a
moment and writes into that row counts as a failure.

.. include:: timing_results.rst

The table was written by ``make timing`` on the design at commit 09886af
(the routed ``rf_ctrl``), at tt and at ss, the slowest corner. The clock-high
search at tt never failed within its range, so the shortest high phase there
is below 0.24 ns.

.. list-table:: Input timing to design to, worst of tt and ss, extracted column
   :header-rows: 1

   * - Input
     - Setup before the rising edge
     - Hold after the rising edge
   * - ``A_ADDR``, ``B_ADDR``
     - 0.03 ns
     - 0.30 ns
   * - ``A_CE``, ``B_CE``
     - 0 ns (measured -0.22 ns)
     - 0.39 ns
   * - ``A_DIN``
     - 0.38 ns
     - 0.11 ns
   * - ``A_WE``
     - 0.72 ns
     - 0.04 ns
   * - ``CLK`` high
     - at least 0.38 ns
     -
   * - ``CLK`` low
     - at least 2.0 ns
     -

Every hold is shorter than 0.5 ns, so you can change any input from 0.5 ns
after the rising edge, and every setup is met by an input that is stable
0.75 ns before the next edge. ``A_WE`` needs the longest setup, because the
columns' data latches open only while it is high, so it must arrive in time
for them to take ``A_DIN``. Do not rely on the negative setups of the
enables: the flow does not time them, and the model takes a setup below zero
as zero. The shortest clock low grows from 1.25 ns at tt to 2.0 ns at ss,
where the amplifiers' latch reset is slow (``doc/notes/latch-reset-margin.rst``).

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
gate (``done``) in that cycle tripped up to 2.3 ns after the edge at tt and up
to 6.1 ns at ss, which is after ``CLK`` has fallen. The bus driver stays enabled until
sense enable falls (6.6 ns after the edge at tt, 7.4 ns at ss), so a changing
bit of ``B_DOUT`` can still move until the end of the sense-enable pulse.
Treat those bits of ``B_DOUT`` as unknown from the edge of the same-word
cycle until port B's next read, because the keeper holds whatever was driven
last. The access bench changes every bit of the word in that cycle, so these
runs show no bit that keeps its value.

The access bench prints ``same_word_enable_ns``, the latest time after the
edge at which port B's bus driver can still turn on in the same-word cycle:
the latest trip of port B's completion gates, or the fall of sense enable
where none trips.

.. list-table:: Port B in the same-word cycle, extracted column
   :header-rows: 1

   * - Corner
     - ``same_word_enable_ns`` (0 C / 85 C)
     - ``done`` trip in a normal read of the same row (0 C / 85 C)
     - Sense enable falls (0 C / 85 C)
   * - tt
     - 2.29 / 2.22 ns
     - 1.35 / 1.47 ns
     - 6.56 / 6.64 ns
   * - ss
     - 6.09 / 4.41 ns
     - 2.06 / 2.13 ns
     - 7.36 / 7.43 ns
   * - ff
     - 1.28 / 1.38 ns
     - 0.94 / 1.05 ns
     - 6.11 / 6.19 ns
   * - sf
     - 4.16 / 3.39 ns
     - 1.71 / 1.80 ns
     - 6.93 / 6.98 ns
   * - fs
     - 1.57 / 1.66 ns
     - 1.11 / 1.24 ns
     - 6.31 / 6.41 ns

All times are from the rising edge. The first column is
``same_word_enable_ns`` as the CI run at commit 261315f printed it. The other
two columns were read from the ``access.dat`` records of ``signoff sim
signoff/regfile.toml access --corner C`` at commit db48e10 (``xsa_b_done`` of
bits 0 to 3 at VDD/2 in the read of row 15 in cycle 5, and ``sae_b`` falling
through VDD/2). On those records the latest trip in the same-word cycle was
within 0.04 ns of the first column at every corner.

Power
-----

Read power is the average supply power of the whole macro with both ports
reading alternating data at 100 MHz. The bench scales the slice to the macro
as the row supply plus eight times the four columns.

.. list-table:: Read power, both ports at 100 MHz, extracted column
   :header-rows: 1

   * - Corner
     - Whole macro (``power_mw``)
     - Row supply (``rows_mw``)
     - Columns (``columns_mw``)
   * - tt
     - 1.862 mW
     - 0.461 mW
     - 1.402 mW
   * - ss
     - 1.522 mW
     - 0.374 mW
     - 1.148 mW
   * - ff
     - 2.297 mW
     - 0.567 mW
     - 1.730 mW
   * - sf
     - 1.496 mW
     - 0.370 mW
     - 1.126 mW
   * - fs
     - 2.301 mW
     - 0.567 mW
     - 1.734 mW
   * - Limit at tt
     - 1.6 mW
     -
     -

The tt line is from ``signoff sim signoff/regfile.toml power --corner tt`` as
given in ``doc/notes/extracted-power.rst``, and the other lines from
``signoff sim signoff/regfile.toml power --corner C``. Power follows the
supply, because most of it is switched capacitance, so the 1.32 V corners are
highest. The specification's row of 1.6 mW at tt is missed. The drawn column's amplifier nodes and
sense-enable line carry 8 to 17 fF of wiring each, and the amplifiers take
most of the column power. Three recorded attempts brought the figure from
1.947 mW to 1.862 mW, and the row is on the list of open items in
``signoff/pending`` until the amplifier is drawn afresh.

Standby current is the current with the clock stopped low, word lines low and
precharge on, at ff, 1.32 V and 85 C. The bench takes the worst of four
standby states (both output levels against both data-latch levels) and splits
it by supply pin.

.. list-table:: Standby current at ff, 1.32 V, 85 C, extracted column (CI at 2c1c252, leakage bench)
   :header-rows: 1

   * - Supply
     - Blocks
     - Current
   * - Row supply
     - ``rf_ctrl``, both decoders, clock generators and sense-enable chains
     - 0.52 uA
   * - Column supply
     - 512 cells and the precharges
     - 1.31 uA
   * - Amplifier supply
     - 64 sense amplifiers
     - 0.50 uA
   * - Write-driver supply
     - 32 write drivers with their data latches
     - 0.11 uA
   * - Whole macro
     -
     - 2.44 uA (limit 3.0 uA)

Area
----

Only the column periphery is drawn. The cell array and the row periphery
are estimates, so the total is an estimate as well.

.. list-table::
   :header-rows: 1

   * - Part
     - Basis
     - Area
     - Source
   * - One column periphery
     - 3.02 um by 154.4 um
     - 466.2 um2
     - drawn
   * - 32 column peripheries
     - 96.0 um by 154.4 um at the 3.0 um pitch
     - 14,822 um2
     - drawn, repeated
   * - Cell array
     - 512 cells at 3.0 um by 2.0 um, 96.0 um by 32.0 um
     - 3,072 um2
     - estimated
   * - Decoders, clock generators and sense-enable chains
     - 466 devices at the drawn column's 3.92 um2 per device
     - 1,826 um2
     - estimated
   * - ``rf_ctrl``
     - 15 kit cells, 383 um2 of cell area at an assumed 70% placement density
     - 547 um2
     - estimated
   * - Whole macro
     - sum of the parts
     - about 20,300 um2 (0.020 mm2)
     - estimated

The column figures were printed by ``signoff run signoff/column.toml``. The
column's NWell extends 0.01 um past both sides, so abutted columns share it
and the pitch stays the cell's 3.0 um. The custom row periphery is estimated
from its device count, taken flat from the schematics in ``cells/`` (two
``rf_row_decoder`` of 187 devices, two ``rf_clock_gen`` of 36 and two
``rf_delay_chain`` of 10), at the density of the drawn column, whose 119
devices take 466.2 um2 with their wiring. ``rf_ctrl`` is kit cells, so its
cell area is the sum of their sizes in the kit's LEF (eight ``sg13g2_dlhq_1``,
three ``sg13g2_dlhrq_1`` and four gates). The total leaves out the white space
of a floorplan and the wiring between blocks. Note that the column periphery
is about three quarters of the macro, because it is 154.4 um tall against an
array of 32 um.

.. figure:: rf_column_periphery.png

   The column periphery as drawn from the kit's device cells, 3.02 um by
   154.4 um. Made by ``make layout-png``.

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
     - 0.895 V (371 mV split)
     - 13.6 mV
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
that point. The deck below was run with ``ngspice -b`` and a ``.spiceinit``
that loads the kit's OSDI models, with the corner, temperature, supply and
bitline level changed for each line. The common mode of 0.895 V is VDD less
half the smallest split at ss (371 mV from the access run at ss).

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

.. list-table:: Sense-enable timing at each corner's own temperature, extracted column
   :header-rows: 1

   * - Corner
     - CLK to word line
     - Word line to sense enable
     - Ratio to tt
     - Word line to port A bitline 300 mV down
     - Ratio to tt
     - Smallest split at sense enable
   * - tt
     - 396 ps
     - 371 ps
     - 1.00
     - 236 ps
     - 1.00
     - 463 mV
   * - ss
     - 609 ps
     - 562 ps
     - 1.51
     - 444 ps
     - 1.88
     - 371 mV
   * - ff
     - 291 ps
     - 272 ps
     - 0.73
     - 156 ps
     - 0.66
     - 504 mV
   * - sf
     - 498 ps
     - 431 ps
     - 1.16
     - 356 ps
     - 1.51
     - 342 mV
   * - fs
     - 340 ps
     - 340 ps
     - 0.92
     - 182 ps
     - 0.77
     - 538 mV

The split was printed as ``split_mv`` by ``signoff sim signoff/regfile.toml
access --corner C``. The times were read from the ``access.dat`` record of
the same run at the corner's temperature, in the read of row 15 on both
ports: the far end of the word line and ``sae_a`` at VDD/2, and the slowest
of the four falling port A bitlines 300 mV below VDD. Port A's bitlines carry
the write driver and 13 to 16 fF of drawn wiring, so port A has the slower
bitline and the smaller split.

The chain does not track the cell fully. From tt to ss it slows by 1.51 times
while the cell slows by 1.88 times. The two PMOS edges of the detector and
driver are the likely cause, although the stages were not timed one by one.
At sf the PMOS devices are fast and the cell is slow, so sf gives the
smallest split. Even there the split is 23 offset sigmas of the same
corner, against the six that the specification requires, as the figure below
shows.

.. figure:: split_offset.png

   Smallest bitline split at sense enable against six sense-amplifier offset
   sigmas (30 seeds) at each corner, extracted column. Made from CI at
   2c1c252 by ``build/venv/bin/python doc/plots.py --values CLONE/build/signoff/regfile/spec/values.csv``,
   where ``CLONE`` is that run's clone.

Cell ratios with both ports open
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When both ports read one row, the pull-down of the low node fights two
access devices at once. The cell uses minimum access devices (0.15 um), a
pull-down of 0.50 um, which is 3.3 times one access device and 1.7 times the
two together, and a pull-up of 0.15 um at L = 0.22 um, which keeps the cell
writable at sf and its leakage low. The read static noise margin with both
ports open is the figure that this ratio sets.

.. list-table:: Read SNM with both ports open, schematic cell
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

The two statistical columns are from CI at 2c1c252 (200 seeds at each corner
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
     - 16.2 mV
     - 16.4 mV
     - 28.5
   * - ss
     - 1.78 mV
     - 13.1 mV
     - 13.3 mV
     - 27.7
   * - ff
     - 4.27 mV
     - 16.6 mV
     - 17.2 mV
     - 29.6
   * - sf
     - 1.87 mV
     - 14.6 mV
     - 14.7 mV
     - 23.4
   * - fs
     - 4.04 mV
     - 16.4 mV
     - 16.9 mV
     - 33.3

The noise column was printed by ``make noise`` (``noise_mv``), and ``signoff
sim characterize/regfile.toml sa_noise --corner tt`` gave the same 2.68 mV
again on the design at commit db48e10. The offset sigma and the
split are from CI at 2c1c252 (``sa_offset`` and ``access`` benches on the
extracted column), and the two are added as independent sigmas. The noise
is at most a quarter of the offset sigma (at ff) and raises the combined
sigma by at most 3.2%, so the split stays above 23 sigmas at every corner.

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
from.

The model bench (``signoff sim signoff/regfile.toml model --corner C``) sets
the parameters from block runs at the corner, simulates the model in Icarus,
and compares its read access time with one read of the transistor-level
slice at the same corner. The specification holds the difference to 15%.
The table gives ``model_read_ns``, ``slice_read_ns`` and
``access_error_pct`` as the CI run at commit 261315f printed them.

.. list-table:: Model against transistors, read access, extracted column, CI at 261315f
   :header-rows: 1

   * - Corner
     - Model
     - Transistors
     - Error
   * - tt
     - 1.764 ns
     - 1.883 ns
     - 6.34%
   * - ss
     - 2.737 ns
     - 2.946 ns
     - 7.09%
   * - ff
     - 1.311 ns
     - 1.392 ns
     - 5.82%
   * - sf
     - 2.201 ns
     - 2.370 ns
     - 7.15%
   * - fs
     - 1.548 ns
     - 1.657 ns
     - 6.55%

Use the model for the logic around the macro and for long records, such as
the March C- and the random traffic of ``doc/notes/model-records.rst``, which
read back correctly. Its energy per read comes from a block run with one
cell and lumped bitlines in each column (11.1 pJ a cycle of both ports at
tt, 1.11 mW at 100 MHz), well below the power bench's 1.86 mW, so take power
from the power table above and not from the model.

Control logic
-------------

The capture latches and the data-latch clock (``rtl/rf_ctrl.sv``) go through
the kit's stock OpenROAD flow, and the slice simulates SPICE typed from the
routed netlist, with its clock tree and port buffers. ``doc/notes/control-flow.rst``
gives the settings.

.. list-table:: Stock flow on rf_ctrl, from ``signoff sim signoff/regfile.toml flow``
   :header-rows: 1

   * - Figure
     - Result
   * - Routing and antenna violations
     - 0
   * - Worst setup slack, slow and fast Liberty with a 5% derate
     - 0.322 ns
   * - Worst hold slack, slow and fast Liberty with a 5% derate
     - 0.141 ns
   * - Cells
     - 46 (11 reset latches), 636.9 um2 of cell area

Note that the flow times the latches against their own enable, not against
the word-line gate of the clock generators. The setup and hold in the next
section are the ones to design to.
