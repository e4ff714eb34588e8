# HD3 SPLIT
# The whole channel, its transconductors into a linear load, and its load and buffer from a linear current,
# each with the hd3 bench's DFT, on the channel configuration's netlists. Run outside CI, see doc/failures.md.
HD3_SPLIT_DIR := build/hd3_split
HD3_SPLIT_CONFIG := $(HD3_SPLIT_DIR)/hd3_split.toml
HD3_SPLIT_BENCHES := channel transconductor load
HD3_SPLIT_CORNERS := tt slow_cold

.PHONY: hd3-split
hd3-split: $(NETLISTS) setup
	rm -rf $(HD3_SPLIT_DIR)
	mkdir -p $(HD3_SPLIT_DIR)
	{ echo 'include = "$(CONFIG)"'; for bench in $(HD3_SPLIT_BENCHES); do \
		printf '\n[[bench]]\nname = "hd3_%s"\ndeck = "benches/hd3_split/%s.sp"\n' $$bench $$bench; \
	done; } > $(HD3_SPLIT_CONFIG)
	signoff validate $(HD3_SPLIT_CONFIG)
	for bench in $(HD3_SPLIT_BENCHES); do for corner in $(HD3_SPLIT_CORNERS); do \
		signoff sim -j 1 --samples 0 $(HD3_SPLIT_CONFIG) hd3_$$bench --corner $$corner \
			--out $(HD3_SPLIT_DIR)/$${bench}_$$corner > $(HD3_SPLIT_DIR)/$${bench}_$$corner.log 2>&1 \
			|| { cat $(HD3_SPLIT_DIR)/$${bench}_$$corner.log; exit 1; }; \
		grep "^hd3_$$bench $$corner:" $(HD3_SPLIT_DIR)/$${bench}_$$corner.log; \
	done; done
