# Tatra-Twopath: build, tests and the long runs

PYTHON ?= python3
export PYTHON

.PHONY: all test loop_tt phase cases clean layout crossings

all: gmid seq layout

include mk/sizing.mk
include mk/seq.mk
include mk/layout.mk
include mk/crossings.mk
include mk/model.mk

test:
	bash .ci/run

# whole loop at typical, with its spectrum plot
loop_tt: seq
	signoff sim signoff/tatra.toml loop --corner tt
	$(PYTHON) benches/plot_spectrum.py build/signoff/tatra.sim.loop/spec/loop/tt/loop.bits doc/loop_spectrum_tt.png

# record of the tone-phase rule (ideal loop only)
phase:
	$(PYTHON) -m model.loop_deck

cases:
	$(PYTHON) -m model.make_cases

clean:
	rm -rf build
