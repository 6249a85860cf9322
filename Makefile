PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
BUILD := build
SWEEP := cells/sweep.toml

.PHONY: all cells bench bench-speed docs sweep sweep-cases layout-check signoff test clean

all: cells

cells:
	$(PYTHON) -m hiblip.build $(SWEEP) $(BUILD)

# the bench decks are generated from the sweep and committed
bench:
	$(PYTHON) -m hiblip.benches $(SWEEP) benches

# a benchmark only, nothing gates on its times
bench-speed:
	$(PYTHON) -m hiblip.speed $(SWEEP) $(BUILD)/speed

# pictures for doc/primitives.rst, committed
docs: cells
	$(PYTHON) -m hiblip.pictures $(BUILD) doc/pictures

# a score of random legal sizes, not a gate, so CI does not run it
SEED ?= 1
COUNT ?= 5
sweep:
	$(PYTHON) -m hiblip.sweep --seed $(SEED) --count $(COUNT) --out $(BUILD)/sweep_$(SEED)

# sizes that once failed, judged again by DRC and LVS
sweep-cases:
	$(PYTHON) -m hiblip.sweep --cases tests/cases/sweep --out $(BUILD)/sweep_cases

# only the cells of the sweep, not what an earlier build left
layout-check: cells
	$(PYTHON) -m hiblip.check $$(sed 's|.*|$(BUILD)/gds/&.gds|' $(BUILD)/cells.txt)

# signoff prints its verdict last; the wall time follows it
SIGNOFF_RUN = start=$$(date +%s); status=0; signoff run signoff/primitives.toml || status=$$?; \
	echo "wall time of signoff run signoff/primitives.toml: $$(( $$(date +%s) - start )) s"; exit $$status

signoff: cells
	@$(SIGNOFF_RUN)

test: cells
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory layout-check
	$(MAKE) --no-print-directory sweep-cases
	@$(SIGNOFF_RUN)

clean:
	rm -rf $(BUILD)
