PYTHON ?= python3
CONFIG := signoff/reechogain.toml

.PHONY: all channel op test signoff clean

all: seq

include mk/sequencer.mk

# MAIN JOB
# the channel transient at typical, with a plot of the output through the ramp
channel: seq
	signoff sim $(CONFIG) channel --corner tt
	$(PYTHON) benches/plot_channel.py build/signoff/reechogain.sim.channel/spec/channel/tt/channel.txt doc/channel_ramp.png

test:
	$(PYTHON) -m pytest -q

signoff: seq
	signoff run $(CONFIG)

clean:
	rm -rf build
