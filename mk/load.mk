# DRAWN LOAD
# Built like the core: Magic's log is searched because it leaves with status 0 after a Tcl error,
# and the rppd resistors get their EXTBlock afterwards.
LOAD_BUILD := build/layout

.PHONY: load load-extracted load-png
load: $(LOAD_BUILD)/vga_load.gds $(LOAD_BUILD)/vga_load.spice

# EXTRACTED LOAD FOR THE CHANNEL
# Magic writes every finger as a device of its own (171 in the load), so they are merged back into
# the drawn devices as for the core, and both configurations that draw the load simulate the merged
# netlist.
load-extracted: $(LOAD_BUILD)/vga_load_merged.spice

$(LOAD_BUILD)/vga_load_merged.spice: $(LOAD_BUILD)/vga_load.gds $(LOAD_BUILD)/vga_load.spice layout/merge_fingers.py
	signoff extract layout/extract.toml vga_load
	$(PYTHON) layout/merge_fingers.py build/extracted/vga_load.spice $@

$(LOAD_BUILD)/vga_load.gds: layout/vga_load.tcl layout/rppd_extblock.py
	mkdir -p $(LOAD_BUILD)
	rm -f $@
	mkdir -p $(MAGIC_HOME)
	HOME=$(MAGIC_HOME) magic -dnull -noconsole -rcfile $(CORE_MAGICRC) layout/vga_load.tcl > $(LOAD_BUILD)/magic_load.log 2>&1 \
		|| { cat $(LOAD_BUILD)/magic_load.log; exit 1; }
	! grep -q '^Error' $(LOAD_BUILD)/magic_load.log
	test -s $@
	klayout -zz -rd gds=$@ -r layout/rppd_extblock.py

# The load carries no estimated wiring, so its schematic is the LVS schematic as it stands.
$(LOAD_BUILD)/vga_load.spice: spice/vga_load.spice
	mkdir -p $(LOAD_BUILD)
	cp $< $@
	! grep -q cparasitic $@

# PICTURE FOR THE NOTES
load-png: $(LOAD_BUILD)/vga_load.gds
	mkdir -p doc
	klayout -zz -rd gds=$< -rd png=doc/load_layout.png -rd width=1000 -rd height=500 -rd 'target=make load-png' \
		-r layout/layout_png.py
