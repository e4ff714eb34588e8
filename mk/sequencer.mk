# SEQUENCER SYNTHESIS
SEQ_BUILD := build/seq
SEQ_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_LIBERTY := $(SEQ_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQ_CELL_SPICE := $(SEQ_CELLS)/spice/sg13g2_stdcell.spice
PYTHON ?= python3

.PHONY: seq
seq: $(SEQ_BUILD)/vga_sequencer.spice

# yosys-abc writes its scratch files under TMPDIR.
$(SEQ_BUILD)/vga_sequencer.v $(SEQ_BUILD)/vga_sequencer.json &: rtl/vga_sequencer.sv synth/vga_sequencer.tcl
	mkdir -p $(SEQ_BUILD)
	TMPDIR=/tmp SEQ_LIBERTY=$(SEQ_LIBERTY) SEQ_RTL=rtl/vga_sequencer.sv SEQ_OUT=$(SEQ_BUILD) \
		yosys -q -l $(SEQ_BUILD)/yosys.log -c synth/vga_sequencer.tcl

$(SEQ_BUILD)/vga_sequencer.spice: $(SEQ_BUILD)/vga_sequencer.json synth/spice_netlist.py
	$(PYTHON) synth/spice_netlist.py --top vga_sequencer --power vddd --ground vss \
		$< $(SEQ_CELL_SPICE) $@
