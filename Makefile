PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
BUILD := build
SWEEP := cells/sweep.toml

.PHONY: all cells bench layout-check signoff test clean

all: cells

cells:
	$(PYTHON) -m hiblip.build $(SWEEP) $(BUILD)

# the bench decks are generated from the sweep and committed
bench:
	$(PYTHON) -m hiblip.benches $(SWEEP) benches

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
	@$(SIGNOFF_RUN)

clean:
	rm -rf $(BUILD)
