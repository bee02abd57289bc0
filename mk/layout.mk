# res1 layout: GDS and extracted netlist in build, picture in doc

PYTHON ?= python3

# Python's string hashing is seeded per process, and the trunk router breaks ties in set order,
# so the seed is fixed to draw the same layout, and extract the same netlist, on every build.
layout: setup
	PYTHONHASHSEED=0 $(PYTHON) layout/res1.py
	signoff extract layout/extract.toml res1
	$(PYTHON) layout/merge_fingers.py build/extracted/res1.spice build/extracted/res1_merged.spice
