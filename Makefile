# Builds what the benches simulate. Everything lands in build/.

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := direct_injection packet_generator comparator trim_dac level_shifter
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all cells rtl test channel clean
.DELETE_ON_ERROR:

all: cells rtl

# SCHEMATICS
cells: $(NETLISTS)

# xschem exits 0 on some failures, so an empty netlist is caught here.
build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(CURDIR)/build/cells --netlist_filename $*.spice $*.sch
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }
	@grep -qi '^x' $@ || { echo "no devices in $@"; exit 1; }

test: all
	python3 -m pytest -q tests

channel: all
	signoff sim signoff/channel.toml channel --corner typ

clean:
	rm -rf build
