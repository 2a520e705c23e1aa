# phaseport-regfile

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all generated check-generated flow sim bench measure-tests layout layout-png signoff test crossings timing noise ctrl-close march traffic clean

all: generated

# regenerate the typed-out netlists and the bench stimulus
generated:
	$(PYTHON) netlist/gen_netlists.py
	$(PYTHON) -m rfmeas.stimulus
	$(PYTHON) -m rfmeas.timing
	$(PYTHON) flow/ctrl_spice.py

# the committed copies must equal what the generators write
check-generated: generated
	git diff --exit-code -- netlist benches/stim benches/timing cells/rf_ctrl.spice

# the control logic through the stock flow, keeping its routed netlist and SPICE
flow:
	$(PYTHON) flow/flow_bench.py --update
	$(PYTHON) flow/ctrl_spice.py

# the slice's pattern bench at one corner, printing its figures
sim: layout
	signoff sim signoff/regfile.toml pattern --corner $(CORNER)

# any one bench at one corner: make bench BENCH=access CORNER=sf
bench: layout
	signoff sim signoff/regfile.toml $(BENCH) --corner $(CORNER)

measure-tests:
	$(PYTHON) -m pytest -q tests

# draw the column periphery from the kit's device cells and check two kit rules on it
layout:
	$(PYTHON) layout/rf_column_periphery.py
	$(PYTHON) layout/rule_check.py build/gds/rf_column_periphery.gds

# the column periphery layout as a picture for the docs
layout-png: layout
	$(PYTHON) doc/column_png.py build/gds/rf_column_periphery.gds doc/rf_column_periphery.png

signoff: layout
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: check-generated measure-tests layout signoff

# each block's shortest bench at the crossings of the specified ranges, outside CI
CROSSINGS := ff_hot_low,ss_passives_bcs,ff_passives_wcs
crossings: layout
	signoff sim crossings/regfile.toml access leakage snm --corner $(CROSSINGS)
	signoff sim crossings/column.toml column_offset --corner $(CROSSINGS)

# input setup and hold and the clock phases, bisected on the slice at tt and ss, outside CI
TIMING_CORNERS ?= tt,ss
TIMING_JOBS ?= 4
timing: layout
	signoff sim -j $(TIMING_JOBS) characterize/regfile.toml $$($(PYTHON) -c "from rfmeas.timing import CASES; print(*CASES)") \
		--corner $(TIMING_CORNERS) | tee build/timing.log
	$(PYTHON) -m rfmeas.timing --table build/timing.log > doc/timing_results.rst

# input-referred noise estimate of the amplifier's input pair from .noise, every corner, outside CI
noise:
	signoff sim characterize/regfile.toml sa_noise --corner tt,ss,ff,sf,fs | tee build/noise.log

# the routed rf_ctrl's capture latches and data-latch clock closing, at ss and ff, outside CI
ctrl-close:
	signoff sim characterize/regfile.toml ctrl_close --corner ss,ff | tee build/ctrl_close.log

# March C- and seeded random dual-port traffic on the model with the tt parameters, outside CI
march:
	$(PYTHON) -m rfmeas.logic march

TRAFFIC_CYCLES ?= 100000
TRAFFIC_SEED ?= 1
traffic:
	$(PYTHON) -m rfmeas.logic traffic --cycles $(TRAFFIC_CYCLES) --seed $(TRAFFIC_SEED)

clean:
	rm -rf build .pytest_cache
