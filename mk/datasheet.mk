# DATASHEET CURVES
# Sweeps of their own configuration, which includes the channel's, so they run on the same cells and
# models as CI without being rows of it. The codes bench is run at each corner for the phase against code.
# signoff sim exits non-zero on a missed row as well as on a failed run, so the codes runs ignore its
# status and the plot script stops on a run that printed an error in place of its figures.
CURVES_CONFIG := doc/curves/curves.toml
CURVES_DIR := build/curves
CURVES_CORNER ?= tt
CURVES_SIM := signoff sim -j 1 --samples 0 $(CURVES_CONFIG)
CURVES_SWEEPS := gain_phase noise_sweep hd3_level
CURVES_PHASE_CORNERS := tt slow_cold fast_hot

.PHONY: curves electrical-table
curves: $(NETLISTS) setup
	signoff validate $(CURVES_CONFIG)
	mkdir -p $(CURVES_DIR)
	for bench in $(CURVES_SWEEPS); do \
		$(CURVES_SIM) $$bench --corner $(CURVES_CORNER) --out $(CURVES_DIR)/$${bench}_$(CURVES_CORNER) \
			> $(CURVES_DIR)/$${bench}_$(CURVES_CORNER).log 2>&1 \
			|| { cat $(CURVES_DIR)/$${bench}_$(CURVES_CORNER).log; exit 1; }; \
	done
	for corner in $(CURVES_PHASE_CORNERS); do \
		$(CURVES_SIM) codes --corner $$corner --out $(CURVES_DIR)/codes_$$corner \
			> $(CURVES_DIR)/codes_$$corner.log 2>&1 || true; \
	done
	$(PYTHON) doc/curves/plot_curves.py --runs $(CURVES_DIR) --corner $(CURVES_CORNER) --doc doc \
		--generator "make curves"

# ELECTRICAL TABLE
# from the last whole run of the channel configuration, left in build/signoff by make signoff or CI, or
# from a run made here when there is none
ELECTRICAL_RUN := build/signoff/reechogain

$(ELECTRICAL_RUN)/report.json: | $(NETLISTS) setup
	signoff run $(CONFIG)

electrical-table: setup $(ELECTRICAL_RUN)/report.json
	$(PYTHON) doc/curves/electrical_table.py --config $(CONFIG) --run $(ELECTRICAL_RUN) \
		--doc doc/electrical_table.md --generator "make electrical-table"
