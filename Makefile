# liptrim build
PYTHON ?= python3
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEM_HOME := $(CURDIR)/build/xschem-home

.PHONY: all lock schematic netlist layout signoff test clean

all: netlist layout

# copy the locked specification
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# type out the schematic from the sizes
schematic: xschem/clamp.sch

xschem/clamp.sch: design/clamp.sizes.toml liptrim/schematic.py liptrim/sizes.py
	$(PYTHON) -m liptrim.schematic

# export the netlist in batch; an xschem user folder must exist first
netlist: build/cells/clamp.spice

build/cells/clamp.spice: xschem/clamp.sch
	mkdir -p build/cells $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl "set top_is_subckt 1; set undo_type memory" \
		-o build/cells -N clamp.spice xschem/clamp.sch
	grep -q '^\.subckt clamp ' $@

signoff: netlist layout
	signoff run signoff/clamp.toml

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
