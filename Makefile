# Tatra-Twopath: build, tests and the long runs

PYTHON ?= python3
export PYTHON

.PHONY: all setup test loop_tt phase cases clean layout layout_picture crossings

all: setup gmid seq layout

# Python packages that the scripts import, from PyPI
PYTHON_PACKAGES := numpy pytest gdstk matplotlib

setup: build/python_packages

build/python_packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PYTHON_PACKAGES)
	@mkdir -p $(@D)
	touch $@

include mk/sizing.mk
include mk/seq.mk
include mk/layout.mk
include mk/crossings.mk
include mk/model.mk

test:
	bash .ci/run

# whole loop at typical, res1 extracted, with its spectrum plot
loop_tt: setup seq layout
	signoff sim signoff/tatra.toml loop --corner tt
	$(PYTHON) benches/plot_spectrum.py build/signoff/tatra.sim.loop/spec/loop/tt/loop.bits doc/loop_spectrum_tt.png

# record of the tone-phase rule (ideal loop only)
phase:
	$(PYTHON) -m model.loop_deck

cases:
	$(PYTHON) -m model.make_cases

clean:
	rm -rf build
