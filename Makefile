# The clone keeps its own virtual environment, which sees the system's klayout module.
# A copy of the project without one (a planted fault's copy) falls back to the system's.
BASE_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
VENV := .venv
PYTHON ?= $(or $(wildcard $(CURDIR)/$(VENV)/bin/python),$(BASE_PYTHON))
BUILD := build
SWEEP := cells/sweep.toml
# sizes that once failed, built beside the sweep and signed off with it
CASES := $(sort $(wildcard tests/cases/sweep/*.toml))

.PHONY: setup all cells schematics layout study bench bench-speed docs sweep layout-check signoff test clean

all: cells schematics layout

setup:
	$(BASE_PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -e '.[test,study]'
	$(VENV)/bin/python -c 'import klayout.db, pytest'

cells:
	$(PYTHON) -m hiblip_flow.build $(SWEEP) $(CASES) $(BUILD)

# schematics of the ZC-CDTA, each written as a .subckt with the ports of its symbol
PDK_ROOT ?= /opt/pdk
SCHEMATICS := input_cell input_cell_cg input_bias transconductor zc_cdta

# The kit's xschemrc opens a socket for bespice, which collides between parallel
# jobs, so we clear its port. The amplifier finds the symbols of its cells beside it.
XSCHEM_BLOCKS = $(CURDIR)/blocks/zc_cdta
XSCHEM_NETLIST = xschem --rcfile $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc \
	--tcl 'set top_is_subckt 1; set bespice_listen_port {}; append XSCHEM_LIBRARY_PATH :$(XSCHEM_BLOCKS)' \
	-n -s -q --no_x

schematics: $(SCHEMATICS:%=$(BUILD)/netlists/%.spice)

# a netlist holds the subcircuits of every cell it places, so it follows every schematic
$(BUILD)/netlists/%.spice: blocks/zc_cdta/%.sch blocks/zc_cdta/%.sym $(wildcard blocks/zc_cdta/*.sch blocks/zc_cdta/*.sym)
	@mkdir -p $(@D)
	$(XSCHEM_NETLIST) -o $(@D) $<

# layouts of the amplifier's cells, built from their schematic netlists with the generators
LAYOUT := $(BUILD)/layout
LAYOUT_CELLS := input_cell input_bias transconductor
layout: $(LAYOUT_CELLS:%=$(LAYOUT)/%.gds)

$(LAYOUT)/%.gds: blocks/zc_cdta/layout.py $(BUILD)/netlists/%.spice $(wildcard hiblip/*.py)
	$(PYTHON) blocks/zc_cdta/layout.py $* $(BUILD)/netlists/$*.spice $(LAYOUT)

# the input cell with M4 at four units, from a copy patched with the P-side feedback fault
FAULT := $(BUILD)/fault
FAULT_PATCH := tests/cases/faults/feedback_over_unity_p.patch
$(FAULT)/input_cell_fb.spice: XSCHEM_BLOCKS = $(abspath $(FAULT))/blocks/zc_cdta
$(FAULT)/input_cell_fb.spice: $(wildcard blocks/zc_cdta/*.sch blocks/zc_cdta/*.sym) $(FAULT_PATCH)
	rm -rf $(FAULT) && mkdir -p $(FAULT)/blocks/zc_cdta
	cp blocks/zc_cdta/*.sch blocks/zc_cdta/*.sym $(FAULT)/blocks/zc_cdta/
	patch -s -p1 -d $(FAULT) < $(FAULT_PATCH)
	$(XSCHEM_NETLIST) -o $(FAULT) $(FAULT)/blocks/zc_cdta/input_cell_fb.sch

# the input-cell study: tables and figures in doc/study, with JOBS workers if given
JOBS ?=
study: schematics $(FAULT)/input_cell_fb.spice
	$(PYTHON) -m study.input_cell --out doc/study --fault $(FAULT)/input_cell_fb.spice $(if $(JOBS),--jobs $(JOBS))

# the amplifier study over the corners of the ZC-CDTA, tables in doc/study, outside CI
.PHONY: study-amp
study-amp: schematics
	$(PYTHON) -m study.zc_cdta --out doc/study $(if $(JOBS),--jobs $(JOBS))

# the amplifier with its input cells and bias as laid out and extracted, beside the schematic, outside CI
.PHONY: study-extracted
study-extracted: schematics layout
	signoff extract signoff/zc_cdta.toml input_cell input_bias transconductor
	$(PYTHON) -m study.extracted $(if $(JOBS),--jobs $(JOBS))

# studies of the amplifier through signoff sim, outside CI: mismatch samples at tt, the full
# corner grid and the crossing corners, each judged against the specification's rows
.PHONY: mc corners crossings
RUNS ?= 40
mc: schematics
	$(PYTHON) -m study.mc --runs $(RUNS) --seed $(SEED) --out $(BUILD)/mc_$(SEED) $(if $(JOBS),--jobs $(JOBS)) $(if $(RST),--rst $(RST))

corners: schematics
	$(PYTHON) -m study.corners grid $(if $(JOBS),--jobs $(JOBS))

crossings: schematics
	$(PYTHON) -m study.corners crossings $(if $(JOBS),--jobs $(JOBS))

# the primitives' and the input cell's decks are generated and committed; zin, gain and zout are not
bench:
	$(PYTHON) -m hiblip_flow.benches $(SWEEP) benches
	$(PYTHON) -m study.input_cell --decks benches

# a benchmark only, nothing gates on its times
bench-speed:
	$(PYTHON) -m hiblip_flow.speed $(SWEEP) $(BUILD)/speed

# pictures of the sweep for doc/primitives.rst, committed, not of its kept cases
docs:
	$(PYTHON) -m hiblip_flow.build $(SWEEP) $(BUILD)/docs
	$(PYTHON) -m hiblip_flow.pictures $(BUILD)/docs doc/pictures

# a score of random legal sizes, not a gate, so CI does not run it
SEED ?= 1
COUNT ?= 5
sweep:
	$(PYTHON) -m hiblip_flow.sweep --seed $(SEED) --count $(COUNT) --out $(BUILD)/sweep_$(SEED)

# Only the cells of the sweep and its cases, not what an earlier build left. The sweep is
# checked before the cell layouts are built, so that a generator fault which also stops a
# cell layout from building is still reported by the check.
layout-check: cells
	$(PYTHON) -m hiblip.check $$(sed 's|.*|$(BUILD)/gds/&.gds|' $(BUILD)/cells.txt)
	$(MAKE) --no-print-directory layout
	$(PYTHON) -m hiblip.check $(LAYOUT_CELLS:%=$(LAYOUT)/%.gds)

# Both configurations run side by side, each in its own folder under build/signoff/.
# signoff prints its verdict last; the wall time follows it.
CONFIGS := primitives zc_cdta
SIGNOFF_RUN = pids=""; for name in $(CONFIGS); do \
		( start=$$(date +%s); signoff run signoff/$$name.toml > $(BUILD)/signoff_$$name.txt 2>&1; status=$$?; \
		  echo "wall time of signoff run signoff/$$name.toml: $$(( $$(date +%s) - start )) s" >> $(BUILD)/signoff_$$name.txt; \
		  exit $$status ) & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for name in $(CONFIGS); do echo "== signoff run signoff/$$name.toml"; cat $(BUILD)/signoff_$$name.txt; done; \
	exit $$status

signoff: cells schematics layout
	@$(SIGNOFF_RUN)

# the transconductor's gm against its pair, the own test of the swapped-output fault
.PHONY: test-gm
test-gm:
	$(PYTHON) -m pytest -q tests/test_transconductor.py

test: cells schematics layout
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory layout-check
	@$(SIGNOFF_RUN)

clean:
	rm -rf $(BUILD)
