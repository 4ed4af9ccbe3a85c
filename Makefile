# Builds what the benches simulate. Everything lands in build/.

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := direct_injection packet_generator comparator trim_dac level_shifter
NETLISTS := $(CELLS:%=build/cells/%.spice)

DRAWN := comparator direct_injection packet_generator
# The kit's PCell library writes each module it preprocesses to a fixed name in the temp
# folder and deletes it once loaded, so two KLayouts at once can lose each other's file.
# Each KLayout here gets a temp folder of its own, named after its target.
KLAYOUT_TMP = $(CURDIR)/build/tmp/$(@F)
KLAYOUT = mkdir -p $(KLAYOUT_TMP) && TMPDIR=$(KLAYOUT_TMP) \
  KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout

.PHONY: all cells rtl layout pictures test channel clean
.DELETE_ON_ERROR:

all: cells rtl layout

# SCHEMATICS
cells: $(NETLISTS) $(CELLS:%=build/cells/%.include.spice)

# xschem exits 0 on some failures, so an empty netlist is caught here.
build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(CURDIR)/build/cells --netlist_filename $*.spice $*.sch
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }
	@grep -qi '^x' $@ || { echo "no devices in $@"; exit 1; }

# LAYOUT
# One script a drawn block, run in KLayout with the kit's PCells; layout/kit.py holds the shared steps.
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py layout/kit.py
	@mkdir -p build/layout
	$(KLAYOUT) -zz -r $< -rd out=$@

# The packet generator's script takes the sides of its capacitors from the schematic.
build/layout/packet_generator.gds: cells/packet_generator.sch

# A netlist with its .subckt lines live, for a drawn block's bench to include a neighbour
# that stays a schematic.
build/cells/%.include.spice: build/cells/%.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $< > $@

# The layout pictures in doc/ are committed; make pictures renews them.
pictures: $(DRAWN:%=doc/layout_%.png)

doc/layout_%.png: build/layout/%.gds layout/picture.py
	$(KLAYOUT) -zz -r layout/picture.py -rd gds=$< -rd out=$@

# LOGIC
# The vvp file is the d_cosim counter; ngspice opens it from the run folder. The power bench
# simulates the routed counter on the kit's cells, with its wires from the flow's SPEF.
rtl: build/rtl/lfsr_counter.vvp build/rtl/lfsr_counter_cells.spice

build/rtl/lfsr_counter.vvp: tb/lfsr_counter_cosim.sv rtl/lfsr_counter.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -Wno-timescale -s lfsr_counter_cosim -o $@ $^

# ROUTED COUNTER
# The counter through the kit's stock OpenROAD flow into build/flow. The flow bench runs the
# flow again in its own folder.
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
FLOW_RESULTS := build/flow/results/ihp-sg13g2/lfsr_counter/base
FLOW_GDS := $(FLOW_RESULTS)/6_final.gds

.PHONY: flow counter_picture
flow: $(FLOW_GDS)
counter_picture: doc/layout_lfsr_counter.png

$(FLOW_GDS): rtl/lfsr_counter.sv flow/run.sh flow/config.mk flow/lfsr_counter.sdc flow/make_tracks.tcl \
		flow/fastroute.tcl flow/pdn.tcl flow/pre_cts.tcl flow/post_cts.tcl
	rm -rf build/flow
	MAKEFLAGS= MAKELEVEL= flow/run.sh build/flow > build/flow.log 2>&1 || { tail -30 build/flow.log; exit 1; }

build/rtl/lfsr_counter_cells.spice: $(FLOW_GDS) flow/routed_cells.py
	@mkdir -p build/rtl
	python3 flow/routed_cells.py $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef $@

doc/layout_lfsr_counter.png: $(FLOW_GDS) layout/picture.py
	$(KLAYOUT) -zz -r layout/picture.py -rd gds=$< -rd out=$@

# pytest is the one package that the tests take from PyPI.
test: all
	python3 -m pytest --version >/dev/null 2>&1 || python3 -m pip install --quiet pytest
	python3 -m pytest -q tests

channel: all
	signoff sim signoff/channel.toml channel --corner typ

clean:
	rm -rf build
