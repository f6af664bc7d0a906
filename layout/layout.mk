# Clamp layout

LAYOUT_CELLS := build/layout/cells

layout: build/gds/clamp.gds

# list each distinct device geometry from the netlist
build/layout/devices.txt: build/cells/clamp.spice layout/netlist.py | $(INSTALLED)
	mkdir -p $(LAYOUT_CELLS)
	$(PYTHON) layout/netlist.py $< $@

# draw the device cells with the kit's generators
build/layout/cells.done: build/layout/devices.txt layout/devices.tcl
	rm -f $(LAYOUT_CELLS)/*.gds
	cd build/layout && HOME=$(CURDIR)/build/layout LAYOUT_DEVICES=devices.txt LAYOUT_CELLS=cells \
		magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/devices.tcl < /dev/null
	touch $@

# place, strap and route the clamp
build/gds/clamp.gds: build/layout/cells.done build/cells/clamp.spice layout/clamp.py layout/netlist.py | $(INSTALLED)
	$(PYTHON) layout/clamp.py --netlist build/cells/clamp.spice --cells $(LAYOUT_CELLS) --out $@
