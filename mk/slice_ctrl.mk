# SLICE CONTROLLER SYNTHESIS
# The kit paths come from the sequencer's rules.
CTRL_BUILD := build/slice_ctrl
CTRL_RTL := rtl/vga_slice_ctrl.sv rtl/vga_sequencer.sv

.PHONY: slice-ctrl slice-ctrl-cosim
slice-ctrl: $(CTRL_BUILD)/vga_slice_ctrl.spice slice-ctrl-cosim

$(CTRL_BUILD)/vga_slice_ctrl.v $(CTRL_BUILD)/vga_slice_ctrl.json &: $(CTRL_RTL) synth/vga_slice_ctrl.tcl
	mkdir -p $(CTRL_BUILD)
	TMPDIR=/tmp CTRL_LIBERTY=$(SEQ_LIBERTY) CTRL_RTL="$(CTRL_RTL)" CTRL_OUT=$(CTRL_BUILD) \
		yosys -q -l $(CTRL_BUILD)/yosys.log -c synth/vga_slice_ctrl.tcl

$(CTRL_BUILD)/vga_slice_ctrl.spice: $(CTRL_BUILD)/vga_slice_ctrl.json synth/spice_netlist.py
	$(PYTHON) synth/spice_netlist.py --top vga_slice_ctrl --power vddd --ground vss \
		$< $(SEQ_CELL_SPICE) $@

# GATE-LEVEL NETLIST FOR D_COSIM
# A timescale goes in front and -s picks the top, for the reasons given at the sequencer's rule.
slice-ctrl-cosim: $(CTRL_BUILD)/vga_slice_ctrl.vvp

$(CTRL_BUILD)/vga_slice_ctrl.vvp: $(CTRL_BUILD)/vga_slice_ctrl.v
	printf '`timescale 1ns/1ps\n' | cat - $< > $(CTRL_BUILD)/vga_slice_ctrl_cosim.v
	iverilog -g2012 -s vga_slice_ctrl -o $@ $(SEQ_CELL_VERILOG) $(CTRL_BUILD)/vga_slice_ctrl_cosim.v \
		2> $(CTRL_BUILD)/iverilog.log || { cat $(CTRL_BUILD)/iverilog.log; exit 1; }
