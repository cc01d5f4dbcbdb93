PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/psmon.toml

CELLS := psc_x1 dly2_x1

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
RULES := rules/sg13g2.toml
SHARED := layout/rowcell.py rules/compare.py $(RULES)

.PHONY: all cells views signoff test clean

all: cells signoff

cells: $(GDS) $(LEF)

build/gds/psc_x1.gds: layout/psc_x1.py $(SHARED)
	cd layout && $(PYTHON) psc_x1.py ../$@

build/gds/dly2_x1.gds: layout/dly.py $(SHARED)
	cd layout && $(PYTHON) dly.py ../$@ dly2_x1

build/lef/%.lef: build/gds/%.gds cells/%.cdl layout/lef.py $(SHARED)
	cd layout && $(PYTHON) lef.py ../$< ../cells/$*.cdl $* ../$@

# copy rebuilt views over the committed ones, after a change that moves them
views: $(LEF)
	cp $(LEF) lef/

signoff: cells
	$(SIGNOFF) run $(CONFIG)

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
