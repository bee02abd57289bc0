# gm/ID tables and sizing reports

PYTHON ?= python3
GMID_DIR := build/gmid
GMID_CORNERS := tt ss ff
GMID_TABLES := $(foreach corner,$(GMID_CORNERS),$(foreach kind,nfet pfet nfet_lvt pfet_lvt,$(GMID_DIR)/$(kind)_$(corner).csv))

.PHONY: gmid sizing

gmid: $(GMID_TABLES)

$(GMID_TABLES) &: sizing/gmid_tables.py | setup
	$(PYTHON) sizing/gmid_tables.py --corner $(GMID_CORNERS) --out $(GMID_DIR)

sizing: gmid
	$(PYTHON) sizing/ota.py
	$(PYTHON) sizing/bias.py
	$(PYTHON) sizing/comp.py
