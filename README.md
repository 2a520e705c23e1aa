# phaseport-regfile

phaseport-regfile is a 16-word by 32-bit dual-port register file for IHP SG13G2 at 1.2 V. Port A reads or writes one word in every clock cycle, and port B reads one word in the same cycle. It is built for the RISC-V core of an implantable medical device, so it is designed for low standby current and for reads that stay correct while the neighbouring core bounces the supply.

Every column has its own current-latch sense amplifier on each port. The bitlines drive the gates of the amplifier's input pair, so the bitlines are never loaded by the latch, and a tristate inverter puts the result on the data bus. Sense enable is timed on each port by a replica word line that discharges a replica bitline through four replica read paths, so its slow edge is an NMOS pull-down that follows the cell current over corners. The tristate is driven through two NAND3 gates of sense enable, a skewed completion gate and the latch's data node, so it turns on only once the latch has decided. The column periphery (both precharges, both amplifiers and the write driver with its data latch) is drawn pitch-matched to the 3.0 um cell and every slice bench simulates it extracted.

## Block diagram

```
             A_ADDR  B_ADDR  A_CE B_CE A_WE  RST_N       CLK
                |       |        |             |          |
             +--v-------v--------v-------------v--+       |
             | rf_ctrl: 11 capture latches, reset |<------+-----------------+
             +--+-------+---------------+---------+       |                 |
                |       |               | a_ce, a_we, b_ce|                 |
       +--------v--+ +--v--------+   +--v-----------------v--+              |
       | rf_row_   | | rf_row_   |   | rf_clock_gen (A, B)   |  pre_n, wl_en, we_en
       | decoder A | | decoder B |<--| clock buffer, edges   |--------------+
       +--+-----+--+ +--+-----+--+   +-----------------------+              |
          |     |       |     |                                             |
   16 x wla  rwla  16 x wlb  rwlb --> rf_delay_chain (A, B) --> sae_a, sae_b |
          |             |                                      |            |
       +--v-------------v-----------------------------------+  |            |
       | 16 x 32 array of 8T rf_bitcell                     |  |            |
       | bla/bla_n and blb/blb_n on every column            |  |            |
       +--+----------------------------------------------+--+  |            |
          |                                              |     |            |
       +--v----------------------------------------------v--+  |            |
       | 32 x rf_column_periphery: rf_precharge A and B,    |<-+------------+
       | rf_sense_amp A and B, rf_write_driver with latch   |
       +--+----------------------+---------------------+----+
          ^ A_DIN[31:0]          v A_DOUT[31:0]        v B_DOUT[31:0]
```

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| CLK | in | 1 | Rising edge starts an access on both ports |
| RST_N | in | 1 | Low holds both ports idle (no word line, no write) |
| A_CE, B_CE | in | 1 each | Port enable, captured at the rising edge |
| A_WE | in | 1 | 1 writes A_DIN, 0 reads, captured at the rising edge |
| A_ADDR, B_ADDR | in | 4 each | Word address, captured at the rising edge |
| A_DIN | in | 32 | Write data, captured at the rising edge |
| A_DOUT, B_DOUT | out | 32 each | Tristate read data, held by a weak keeper between reads |
| VDD, VSS | supply | | 1.2 V nominal, 1.08 to 1.32 V |

The address and control latches are transparent while CLK is low and close at the rising edge. They reopen only after CLK has fallen, both replica word lines are low and write enable is off, so you can change every input from 0.5 ns after the rising edge. The columns' data latches follow the same enable, but only while A_WE is high, so A_DIN is captured only for a write and the data latches' clock stays still in read cycles. When port B reads the word that port A writes in the same cycle, port B returns undefined data in the bits that change. The write itself completes, and port B reads the new word in the next cycle.

## Results

Every transistor figure below is from the transistor-level slice (all 16 rows, bits 0 to 3, and the loads of the other 28 columns) in ngspice. The column periphery is simulated extracted from its drawn layout in every slice bench, the control logic is SPICE typed from its routed netlist, and the cell array, decoders, clock generators and chains stay schematic with estimated wire loads. Each figure was printed by the CI run on a clean clone at commit dd07b50 (`bash .ci/run`, which calls `signoff run` on each configuration), but for read power and standby, which count every supply of the slice and come from `signoff sim signoff/regfile.toml power --corner tt` and `signoff sim signoff/regfile.toml leakage --corner ff` at commit c7dcee2. Read and write times are the worse of 0 C and 85 C at each corner, and the worst corner is named beside its figure.

| Figure | Specification | tt | Worst corner | Source | Bench |
|---|---|---|---|---|---|
| Pattern errors, both ports (checkerboard written, marched to its complement, read back) | 0 | 0 | 0 at every corner | extracted column | pattern |
| Read access, clock edge to output at VDD/2 into 50 fF | at most 4.0 ns (stretch 3.0 ns) | 1.68 ns (85 C) | 2.58 ns (ss, 85 C) | extracted column | access |
| Write, word line to cell flip | at most 1.5 ns | 0.28 ns (85 C) | 0.46 ns (ss, 85 C) | extracted column | access |
| Smallest bitline split at sense enable | at least 6 offset sigmas | 418 mV | 311 mV (sf) | extracted column | access |
| Sense-amplifier offset sigma, 30 seeds | (split at least 6 times this) | 19.9 mV | 21.2 mV (ff) | extracted column | sa_offset |
| Split over offset sigma | at least 6 | 21.0 | 17.3 (sf) | extracted column | access, sa_offset |
| Precharge off to word line open, far column | at least 50 ps (own row) | 110 ps (85 C) | 73 ps (ff, 85 C) | extracted column | access |
| Read SNM, mean minus 3 sigma of 200 seeds | at least 40 mV | 131.7 mV (1.08 V) | 68.3 mV (ff, 1.32 V) | schematic cell | snm |
| Pattern read errors with 100 mV at 100 MHz on VDD behind 2 ohm | 0 | 0 | 0 at every corner | extracted column | bounce |
| Read power, both ports at 100 MHz, every supply | at most 1.6 mW | 1.57 mW | (tt only) | extracted column | power |
| Standby leakage at ff, 1.32 V, 85 C, worst of four standby states, every supply | at most 3.0 uA | | 2.53 uA (ff) | extracted column | leakage |
| Nominal offset of the drawn column's amplifiers, larger of both ports | at most 10 mV (own row) | | 4.62 mV (ff) | extracted column | column_offset |
| Model read access against the slice's | at most 15% | 6.8% | 8.5% (ss) | model against extracted column | model |
| Logic bench failures, reset test unknown outputs | 0, 0 | 0, 0 | | RTL and model in Icarus | logic |
| Flow routing and antenna violations | 0 | 0 | | routed control logic | flow |
| Flow worst setup and hold slack, slow and fast Liberty, 5% derate | at least 0 | 0.446 ns, 0.035 ns | | routed control logic | flow |

The standby figure is the worst of both output levels against both data-latch levels, split by supply pin:

| Supply | Blocks | Standby current at ff, 1.32 V, 85 C |
|---|---|---|
| Row supply | rf_ctrl, the data-latch clock driver, both decoders, clock generators and sense-enable chains | 0.53 uA |
| Column supply | 512 cells and the precharges | 1.31 uA |
| Amplifier supply | 64 sense amplifiers | 0.56 uA |
| Write-driver supply | 32 write drivers with their data latches | 0.10 uA |
| Stand-in load supply, counted once | the word-line and control-line loads of the other 28 columns, and the slice's eight replica-row cells | 0.04 uA |

Read power and standby are scaled from the slice as the row supply, plus eight times the four columns' supplies, plus the stand-in load supply once, since those loads already stand for the other 28 columns. The stand-in loads draw only the charge of their gates and wires (0.0002 mW at tt), because the replica-row cells are drawn without bitline contacts (`doc/notes/replica-row-load-current.rst`).

Read power meets its limit with 28 uW to spare (1.05 mW on the schematic column). The amplifier was drawn afresh with each gate's NMOS and PMOS side by side, which took most of the wiring off its switching nodes, and the four attempts are recorded in `doc/notes/extracted-power.rst`. The worst standby state is 2.53 uA, within the specification's 3.0 uA but 29 nA over the architecture's 2.5 uA budget. The other 56 cells of the two replica rows are not in the slice, and would add about 77 nA at ff (11.0 nA measured for the slice's eight), to about 2.61 uA. The power margin is thin and standby is over that budget, so run the power and leakage benches after any change to the drawn column or the control logic. The stretch row of 3.0 ns read access is met at every corner with a 50% duty clock.

The input timing (setup and hold of every input, the shortest clock high and low) is measured on the slice by `make timing`, outside CI, and given in `doc/datasheet.rst` with the model's, the same-word behaviour, power per corner and area. The real-number model read back a March C- and 100,000 cycles of random dual-port traffic without a failure (`doc/notes/model-records.rst`). The planted faults were all caught in that CI run: the capture latch on the wrong clock phase by the logic bench, the sense-enable chain one stage too long by the model's agreement row, and the layout and input-pair faults by `signoff/column.toml`.

The drawn column periphery is 3.0 um by 131.6 um, 394.85 um2 in the figure that `signoff run signoff/column.toml` prints, That run ended SIGNOFF PASS: zero DRC errors, an LVS match, the offset row met at all five corners, and both planted faults caught (the input pair drawn 0.15 um apart by DRC, an input-pair device drawn and simulated at 0.5 um against 0.6 um by the offset row). `make crossings` gives the results at the crossings of the specified ranges in `doc/crossings.rst`.

The whole CI run on a clean clone with 8 cores took 1,251 s of wall time and 8,837 s of CPU time (user and system, `/usr/bin/time -v` around `bash .ci/run`), and ended SIGNOFF PASS for the column and for the macro. That is 147 CPU minutes against the 180 minutes that CI is held to. `doc/ci_budget.rst` gives the time of each bench.

## Building and checking

You need ngspice, KLayout with its Python module, Magic, netgen, Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy and pytest (and matplotlib for the datasheet's plots), and `signoff`, the project's sign-off command. The last line that `signoff run` prints decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`, so the macro is not signed off yet.

| Command | What it does |
|---|---|
| `make sim` | Pattern bench of the slice at tt, printing its figures |
| `make bench BENCH=access CORNER=sf` | Any one bench at one corner |
| `make layout` | Draws `build/gds/rf_column_periphery.gds` and checks LU.b and the wide-metal spacing on it |
| `make test` | Generated files against the generators, measurement tests, the layout, then `signoff run` on every configuration in `signoff/` |
| `make crossings` | Each block's shortest bench at the crossings of the specified ranges, outside CI (see `doc/crossings.rst`) |
| `make timing` | Setup and hold of every input and the shortest clock high and low, bisected on the slice at tt and ss, outside CI (results in `doc/timing_results.rst`) |
| `make noise` | The sense amplifier's input-referred noise estimate from `.noise` at the five corners, outside CI |
| `make ctrl-close` | The routed control logic's latches closing against the input change, at ss and ff, outside CI |
| `make march`, `make traffic` | March C- and 100,000 cycles of seeded random dual-port traffic on the real-number model, outside CI (see `doc/notes/model-records.rst`) |
| `make flow` | The control logic through the stock OpenROAD flow, renewing `flow/rf_ctrl.final.v` and `cells/rf_ctrl.spice` |
| `bash .ci/run` | What CI runs: installs the tools and calls `make test` |

The slice netlists in `netlist/`, the bench stimulus in `benches/stim/`, the timing decks in `benches/timing/` and the control logic's SPICE in `cells/rf_ctrl.spice` are written by `netlist/gen_netlists.py`, `python3 -m rfmeas.stimulus`, `python3 -m rfmeas.timing` and `flow/ctrl_spice.py` (from the routed netlist `flow/rf_ctrl.final.v`, which the flow writes), and `make test` fails when the committed copies differ from what they write.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit a block, and the control logic's SPICE typed from its routed netlist |
| `rtl/` | The control logic in SystemVerilog |
| `model/` | The real-number SystemVerilog model of the macro and its tt parameters |
| `flow/` | The stock OpenROAD flow's settings and constraints for the control logic, its routed netlist and the script that types its SPICE |
| `layout/` | KLayout script that draws the column periphery from the kit's device cells, and the check of LU.b and the wide-metal spacing |
| `netlist/` | Column and slice netlists, typed out by a script |
| `benches/` | ngspice decks of the slice benches, the column's offset bench, the timing decks and the noise estimate |
| `rfmeas/` | Waveform measurements that the benches call as post steps, and the model and logic benches |
| `tests/` | Tests of the measurements and scripts, the logic testbenches, and the planted faults |
| `signoff/` | Sign-off configurations (the macro and the drawn column), locked limits and the list of open items |
| `crossings/` | Configurations of the range crossings, run by `make crossings` outside CI |
| `characterize/` | Configuration of the characterisation benches that run outside CI |
| `doc/` | Datasheet, design review, CI time budget, range crossings, notes on design failures, and the plots and layout picture with their scripts |
