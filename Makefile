# novrlm build
CONFIG ?= signoff/novrlm.toml
# The whole signoff run that the doc pictures name
RUN ?= signoff run $(CONFIG)
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
XSCHEM_HOME := $(if $(HOME),$(HOME),/tmp)

.PHONY: all cells setup test lane blocks clean rtl-lint rtl-synth
all: cells

# Install what the scripts and the netlist step need, once a machine
setup: build/.setup
build/.setup:
	@mkdir -p build
	command -v gawk >/dev/null || { apt-get update -qq && apt-get install -y -qq gawk; }
	python3 -c "import numpy, pytest" 2>/dev/null || python3 -m pip install -q numpy pytest
	@for tool in ngspice xschem iverilog verilator yosys openroad signoff; do \
		command -v $$tool >/dev/null || { echo "setup: $$tool is missing from this machine"; exit 1; }; \
	done
	@touch $@

cells: $(NETLISTS)

# Netlist a leaf and add its wire load
build/cells/%.spice: cells/%.sch cells/xschemrc cells/netlist.awk | build/.setup
	@mkdir -p build/cells/raw $(XSCHEM_HOME)/.xschem
	xschem -n -s -q -x --rcfile cells/xschemrc -o build/cells/raw $<
	awk -f cells/netlist.awk $< build/cells/raw/$*.spice > $@

# Measurement and script tests, logic lint and synthesis
test: setup rtl-lint rtl-synth
	python3 -m pytest -v tests

# Whole transistor lane at tt, with its blocks stage
lane: setup cells
	signoff sim $(CONFIG) lane --corner tt

# Blocks stage alone at tt
blocks: setup cells
	signoff sim $(CONFIG) blocks --corner tt

clean:
	rm -rf build

# Logic lint, where any warning fails
RTL := $(wildcard rtl/*_pkg.sv) $(filter-out %_pkg.sv,$(wildcard rtl/*.sv))
rtl-lint:
	verilator --lint-only -Wall --top-module novrlm_logic $(RTL)

# Logic synthesis, which fails on any latch and prints the cell count
# TMPDIR is kept short because abc can hang under a long one.
rtl-synth:
	@mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log \
		-p 'read_slang $(RTL) --top novrlm_logic; synth -top novrlm_logic' \
		-p 'select -assert-none t:$$dlatch* t:$$_DLATCH* t:$$sr t:$$_SR_*' \
		-p 'tee -q -o build/rtl/synth.txt stat'
	@grep -E '^ +[0-9]+ +cells$$' build/rtl/synth.txt | sed 's/^ */rtl-synth: /'

# Channel documentation from a fresh run at tt
.PHONY: channel-doc
channel-doc:
	signoff sim $(CONFIG) channel --corner tt
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install matplotlib
	python3 bench/channel_post.py --doc $(CONFIG)

# Far-end eye picture of the last lane run at tt
.PHONY: eye-doc
eye-doc:
	python3 bench/plot_eye.py build/signoff/novrlm/spec/lane/tt doc/eye_tt.png \
		--label "$(RUN) ($$(date +%F)), lane at tt, schematic"

# Margins with every wire load doubled, against the last whole signoff run
.PHONY: wire-load
wire-load: setup cells
	python3 bench/wire_load.py --config $(CONFIG)

# Model tables of every corner, copied from the blocks bench of the last whole signoff run
.PHONY: model-tables
model-tables:
	for corner in tt ss ff; do \
		cp build/signoff/novrlm/spec/blocks/$$corner/table.txt model/tables/$$corner.txt || exit 1; \
	done

# Shortest block benches at the crossings of the corners' ranges, outside CI
.PHONY: crossed-corners
crossed-corners: setup cells
	python3 bench/crossed_corners.py --jobs 2

# Link budget and bathtub from the model on the committed tables
.PHONY: link-budget training-doc datasheet-tables energy-split release
link-budget:
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install matplotlib
	python3 bench/link_budget.py --tables model/tables --out doc/link_budget.rst --plot doc/bathtub_tt.png

# Training trace of one cold start at tt
training-doc:
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install matplotlib
	python3 bench/plot_training.py --table model/tables/tt.txt --seed 1 --out doc/training_tt.png

# Results table of the last whole signoff run, for the datasheet
datasheet-tables:
	python3 bench/datasheet_tables.py --config $(CONFIG) --run build/signoff/novrlm --out doc/results.rst

# Release bars: every row met or out of reach, nothing pending
release: setup cells
	signoff run $(CONFIG) --release

# Energy split between blocks: the lane at tt with one supply source a block group
energy-split: setup cells
	NOVRLM_SUPPLY_SPLIT=1 signoff sim $(CONFIG) lane --corner tt --out build/signoff/energy_split

# Lane at ss on the best single-tap and two-tap FFE settings, for the datasheet; not run in CI
.PHONY: ffe-compare ffe-choice
ffe-compare: setup cells
	python3 bench/ffe_compare.py --config $(CONFIG) --out doc/ffe_compare.txt

# FFE setting chosen on each committed model table, and the eye against the post-2 weight
ffe-choice:
	python3 bench/link_budget.py --choose --tables model/tables

# Logic layout flow alone, in build/flow
.PHONY: flow layout-doc
flow: setup
	bash flow/run_flow.sh

# Picture of the routed logic from the last whole signoff run
layout-doc:
	$(PYTHON_EXE) bench/plot_layout.py --work build/signoff/novrlm/spec/flow/tt \
		--run "$(RUN) ($$(date +%F)), bench flow" --out doc/logic_layout.png
