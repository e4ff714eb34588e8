# ROTATOR HD3 SPLIT
# The flip, each driver, each section with its select pair and the next coupling, and the output stage, each
# from an ideal source into its real load, at the trim code of each corner. Run outside CI, see doc/failures.md.
ROT_SPLIT_DIR := build/rotator_split
ROT_SPLIT_CONFIG := $(ROT_SPLIT_DIR)/rotator_split.toml
ROT_SPLIT_CORNERS := tt slow_cold fast_hot

.PHONY: rotator-split
rotator-split: setup
	rm -rf $(ROT_SPLIT_DIR)
	mkdir -p $(ROT_SPLIT_DIR)
	printf '%s\n' 'include = "signoff/slice.toml"' '' '[[bench]]' 'name = "rotator_split"' \
		'deck = "benches/rotator_split/stages.sp"' > $(ROT_SPLIT_CONFIG)
	signoff validate $(ROT_SPLIT_CONFIG)
	for corner in $(ROT_SPLIT_CORNERS); do \
		signoff sim -j 1 $(ROT_SPLIT_CONFIG) rotator_split --corner $$corner \
			--out $(ROT_SPLIT_DIR)/$$corner > $(ROT_SPLIT_DIR)/$$corner.log 2>&1 \
			|| { cat $(ROT_SPLIT_DIR)/$$corner.log; exit 1; }; \
		grep -h '^split_[a-z0-9_.]*_[01] = ' $(ROT_SPLIT_DIR)/$$corner/spec/rotator_split/*/run.log; \
	done
