# res1 layout: GDS and extracted netlist in build, picture in doc on request

PYTHON ?= python3

layout: setup
	$(PYTHON) layout/res1.py
	signoff extract layout/extract.toml res1
	$(PYTHON) layout/merge_fingers.py build/extracted/res1.spice build/extracted/res1_merged.spice

layout_picture: setup
	$(PYTHON) layout/res1.py --picture
