# DRAWN BUFFER
# Magic leaves with status 0 after a Tcl error, so its log is searched and the GDS is removed first.
# The buffer carries no estimated wiring, so its schematic serves LVS as it is.
BUFFER_BUILD := build/layout

.PHONY: buffer buffer-extracted buffer-png
buffer: $(BUFFER_BUILD)/vga_buffer.gds $(BUFFER_BUILD)/vga_buffer.spice

$(BUFFER_BUILD)/vga_buffer.gds: layout/vga_buffer.tcl
	mkdir -p $(BUFFER_BUILD)
	rm -f $@
	magic -dnull -noconsole -rcfile $(CORE_MAGICRC) layout/vga_buffer.tcl > $(BUFFER_BUILD)/magic_buffer.log 2>&1 \
		|| { cat $(BUFFER_BUILD)/magic_buffer.log; exit 1; }
	! grep -q '^Error' $(BUFFER_BUILD)/magic_buffer.log
	test -s $@

$(BUFFER_BUILD)/vga_buffer.spice: spice/vga_buffer.spice
	mkdir -p $(BUFFER_BUILD)
	cp $< $@

# EXTRACTED BUFFER
# Fingers merged as for the core. On Magic's per-finger netlist every operating point but one of the
# codes bench at slow_cold fell back to a transient.
buffer-extracted: $(BUFFER_BUILD)/vga_buffer_merged.spice

$(BUFFER_BUILD)/vga_buffer_merged.spice: $(BUFFER_BUILD)/vga_buffer.gds $(BUFFER_BUILD)/vga_buffer.spice layout/merge_fingers.py
	signoff extract layout/extract.toml vga_buffer
	$(PYTHON) layout/merge_fingers.py build/extracted/vga_buffer.spice $@

# PICTURE FOR THE NOTES
buffer-png: $(BUFFER_BUILD)/vga_buffer.gds
	mkdir -p doc
	klayout -zz -rd gds=$< -rd png=doc/buffer_layout.png -rd width=1200 -rd height=240 -rd 'target=make buffer-png' \
		-r layout/layout_png.py
