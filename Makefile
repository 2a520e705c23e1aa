# phaseport-regfile

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all generated check-generated sim bench measure-tests signoff test crossings clean

all: generated

# regenerate the typed-out netlists and the bench stimulus
generated:
	$(PYTHON) netlist/gen_netlists.py
	$(PYTHON) -m rfmeas.stimulus

# the committed copies must equal what the generators write
check-generated: generated
	git diff --exit-code -- netlist benches/stim

# the slice's pattern bench at one corner, printing its figures
sim:
	signoff sim signoff/regfile.toml pattern --corner $(CORNER)

# any one bench at one corner: make bench BENCH=access CORNER=sf
bench:
	signoff sim signoff/regfile.toml $(BENCH) --corner $(CORNER)

measure-tests:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: check-generated measure-tests signoff

# each block's shortest bench at the crossings of the specified ranges, outside CI
CROSSINGS := ff_hot_low,ss_passives_bcs,ff_passives_wcs
crossings:
	signoff sim crossings/regfile.toml access leakage snm --corner $(CROSSINGS)
	signoff sim crossings/column.toml column_offset --corner $(CROSSINGS)

clean:
	rm -rf build .pytest_cache
