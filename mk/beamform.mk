# BEAMFORMING
# The model bench at tt leaves its block runs in the run folder, and the delay-and-sum reads the
# model from there. The cells-off comparison runs the load and buffer decks again at each code.
BEAMFORM_DIR := build/beamform
BEAMFORM_RUN := signoff sim $(CONFIG) model --corner tt -j 1 --out $(BEAMFORM_DIR)/run
PYTHON ?= python3

.PHONY: beamform
beamform: $(NETLISTS) setup
	$(BEAMFORM_RUN)
	$(PYTHON) benches/beamform.py --run $(BEAMFORM_DIR)/run/spec/model/tt --spice-init $(BEAMFORM_DIR)/run/spice \
		--work $(BEAMFORM_DIR)/cells_off --doc doc/beamforming.md --png doc/beamforming.png \
		--generator "make beamform" --command "$(BEAMFORM_RUN)"
