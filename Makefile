CONFIG := signoff/reechogain.toml

# HOME
# Magic 8.3 stops with a segmentation fault when HOME is unset, and signoff runs it for every extraction,
# so a missing HOME becomes an empty folder under build.
ifeq ($(HOME),)
export HOME := $(abspath build/home)
$(shell mkdir -p $(HOME))
endif

# PYTHON ENVIRONMENT
# signoff runs the post scripts as python3, so the venv leads PATH for every recipe.
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all setup build channel test signoff clean

all: build

# everything that the benches read, built from source
# Every target that simulates the channel depends on this, so it works on a fresh clone.
NETLISTS := seq slice-ctrl core-extracted load-extracted buffer-extracted
build: $(NETLISTS)

setup: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e '.[plot,test]'
	touch $@

include mk/sequencer.mk
include mk/slice_ctrl.mk
include mk/op.mk
include mk/crossings.mk
include mk/hd3split.mk
include mk/rotsplit.mk
include mk/core.mk
include mk/load.mk
include mk/buffer.mk
include mk/flow.mk
include mk/beamform.mk
include mk/datasheet.mk

# MAIN JOB
# the channel transient at typical, with a plot of the output through the ramp
CHANNEL_OUT := build/channel

channel: $(NETLISTS) setup
	signoff sim $(CONFIG) channel --corner tt --out $(CHANNEL_OUT)
	mkdir -p doc
	$(PYTHON) benches/plot_channel.py $(CHANNEL_OUT)/spec/channel/tt/channel.txt doc/channel_ramp.png

# CHANNEL WITH THE GATE-LEVEL SEQUENCER
# The whole ramp at typical with the sequencer as kit-cell SPICE in place of its d_cosim model. The deck is
# the channel bench with that one subcircuit swapped, and the note records a failure as well. ngspice lowers
# trtol from 7 to 1 by itself whenever a circuit holds an XSPICE device, so the d_cosim bench always ran at 1.
# The swapped deck has no such device and must set trtol=1 itself, because at 7 it stopped with timestep too
# small at a clock edge under trap and under gear.
GATE_DIR := build/channel_gate
GATE_RUN := signoff sim $(GATE_DIR)/gate.toml channel_gate --corner tt --out $(GATE_DIR)/run

.PHONY: channel-gate
channel-gate: $(NETLISTS) setup
	mkdir -p $(GATE_DIR) doc
	sed -e '/^\* GATE-LEVEL SEQUENCER IN D_COSIM/,/^\.ends vga_sequencer/c\
	.include $$ROOT/build/seq/vga_sequencer.spice' \
		-e '/^\* SIMULATOR OPTIONS/,/^\.options /{/^\*/d;s/^\.options .*/& trtol=1/}' \
		benches/channel.sp > $(GATE_DIR)/channel.sp
	! grep -q d_cosim $(GATE_DIR)/channel.sp
	grep -q '^\.options .* trtol=1$$' $(GATE_DIR)/channel.sp
	printf '%s\n' 'include = "$(CONFIG)"' '' '[[bench]]' 'name = "channel_gate"' \
		'deck = "$(GATE_DIR)/channel.sp"' 'post = "python3 benches/channel_post.py"' 'minutes = 90' \
		> $(GATE_DIR)/gate.toml
	start=$$(date +%s); $(GATE_RUN) > $(GATE_DIR)/signoff.log 2>&1; \
		echo $$(($$(date +%s) - start)) > $(GATE_DIR)/seconds
	cat $(GATE_DIR)/signoff.log
	$(PYTHON) benches/channel_post.py $(GATE_DIR)/run/spec/channel_gate/tt/channel.txt \
		--note doc/channel_gate_level.md --title "Channel ramp with the gate-level sequencer at tt" \
		--generator "make channel-gate" --command "$(GATE_RUN)" --log $(GATE_DIR)/signoff.log \
		--seconds $$(cat $(GATE_DIR)/seconds)

test: setup
	$(PYTHON) -m pytest -q

signoff: $(NETLISTS) setup
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

clean:
	rm -rf build
