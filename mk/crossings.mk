# CROSSINGS
# The shortest bench of each block at the crossings of the specification's ranges, run once outside CI.
# signoff sim exits non-zero on a missed row as well as on a failed run, so its status is ignored here. The
# generator of doc/crossings.md stops on a failed run or a missing figure and marks every miss.
CROSSINGS_DIR := build/crossings
CROSSINGS_JOBS ?= 3

.PHONY: crossings
crossings: $(NETLISTS) setup
	rm -rf $(CROSSINGS_DIR)
	$(PYTHON) benches/crossings.py config
	signoff validate $(CROSSINGS_DIR)/crossings.toml

	$(PYTHON) benches/crossings.py commands | xargs -d '\n' -P $(CROSSINGS_JOBS) -I RUN sh -c 'RUN' || true
	$(PYTHON) benches/crossings.py doc --doc doc/crossings.md --generator "make crossings"
