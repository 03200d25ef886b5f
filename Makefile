# novrlm build
CONFIG ?= signoff/novrlm.toml
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
XSCHEM_HOME := $(if $(HOME),$(HOME),/tmp)

.PHONY: all cells test lane clean
all: cells

cells: $(NETLISTS)

# Netlist a leaf and add its wire load
build/cells/%.spice: cells/%.sch cells/xschemrc cells/netlist.awk
	@mkdir -p build/cells/raw $(XSCHEM_HOME)/.xschem
	xschem -n -s -q -x --rcfile cells/xschemrc -o build/cells/raw $<
	awk -f cells/netlist.awk $< build/cells/raw/$*.spice > $@

# Measurement and script tests
test:
	python3 -m pytest -v tests

# Whole transistor lane at tt
lane: cells
	signoff sim $(CONFIG) lane --corner tt

clean:
	rm -rf build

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
		--label "signoff run $(CONFIG) ($$(date +%F)), lane at tt, schematic"
