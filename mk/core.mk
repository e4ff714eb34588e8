# DRAWN CORE
# Magic leaves with status 0 after a Tcl error, so its log is searched and the GDS is removed first.
# The schematic for LVS is the four core files with the estimated wire loads taken out.
CORE_BUILD := build/layout
CORE_MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# Magic 8.3 stops with a segmentation fault when HOME is unset, so it gets an empty one of its own.
MAGIC_HOME := $(abspath build/magic_home)
CORE_SPICE := spice/vga_core.spice spice/vga_cell.spice spice/vga_halfpair.spice spice/vga_quad.spice

.PHONY: core core-extracted
core: $(CORE_BUILD)/vga_core.gds $(CORE_BUILD)/vga_core.spice

# EXTRACTED CORE FOR THE CHANNEL
# signoff's own extraction, matched against the schematic, with its fingers merged back into the drawn
# multi-finger devices, which both configurations in signoff/ simulate.
core-extracted: $(CORE_BUILD)/vga_core_merged.spice

$(CORE_BUILD)/vga_core_merged.spice: $(CORE_BUILD)/vga_core.gds $(CORE_BUILD)/vga_core.spice layout/merge_fingers.py
	signoff extract layout/extract.toml vga_core
	$(PYTHON) layout/merge_fingers.py build/extracted/vga_core.spice $@

$(CORE_BUILD)/vga_core.gds layout/vga_core_centroids.csv &: layout/vga_core.tcl layout/rppd_extblock.py
	mkdir -p $(CORE_BUILD)
	rm -f $(CORE_BUILD)/vga_core.gds
	mkdir -p $(MAGIC_HOME)
	HOME=$(MAGIC_HOME) magic -dnull -noconsole -rcfile $(CORE_MAGICRC) layout/vga_core.tcl > $(CORE_BUILD)/magic.log 2>&1 \
		|| { cat $(CORE_BUILD)/magic.log; exit 1; }
	! grep -q '^Error' $(CORE_BUILD)/magic.log
	test -s $(CORE_BUILD)/vga_core.gds
	klayout -zz -rd gds=$(CORE_BUILD)/vga_core.gds -r layout/rppd_extblock.py

$(CORE_BUILD)/vga_core.spice: $(CORE_SPICE)
	mkdir -p $(CORE_BUILD)
	sed '/^\* ESTIMATED WIRING/,/^\.ends vga_core/{/^\.ends/!d}' $(CORE_SPICE) > $@
	! grep -q cparasitic $@

# PICTURE FOR THE NOTES
.PHONY: core-png
core-png: $(CORE_BUILD)/vga_core.gds
	mkdir -p doc
	klayout -zz -rd gds=$< -rd png=doc/core_layout.png -rd width=1600 -rd height=170 -rd 'target=make core-png' \
		-r layout/layout_png.py
