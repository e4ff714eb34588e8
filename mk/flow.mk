# SEQUENCER THROUGH THE STOCK FLOW
# The script empties build/flow and runs the flow there. Its pictures stay under the reports folder.
FLOW_WORK := build/flow
FLOW_REPORTS := $(FLOW_WORK)/reports/ihp-sg13g2/vga_sequencer/base
FLOW_GDS := $(FLOW_WORK)/results/ihp-sg13g2/vga_sequencer/base/6_final.gds

.PHONY: seq-flow seq-flow-png
seq-flow: setup
	$(PYTHON) flow/seq_flow.py --work $(FLOW_WORK)
	ls $(FLOW_REPORTS)/*.png

seq-flow-png: seq-flow
	mkdir -p doc
	klayout -zz -rd gds=$(FLOW_GDS) -rd png=doc/sequencer_layout.png -rd width=640 -rd height=640 \
		-rd 'target=make seq-flow-png' -r layout/layout_png.py
