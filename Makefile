PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/psmon.toml
# the routed block of the hold run, which one [routed] table cannot hold beside the block
HOLD_CONFIG := signoff/hold.toml

CELLS := psc_x1 psc4_x1 psc12_array dly1_x1 dly2_x1 dly4_x1 setflt_s_x1 setflt_m_x1 srcap_x1
CORNERS := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
TYPICAL := typ_1p20V_25C
ADOPTED := nmos1_0u75
# cells placed off the rows as macros
MACROS := psc12_array

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
NETLISTS := $(CELLS:%=build/extracted/%.spice)
LIBERTY := $(CORNERS:%=build/lib/psmon_%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
DATASHEETS := $(CELLS:%=build/datasheets/%.rst)
RULES := rules/sg13g2.toml
SHARED := layout/rowcell.py rules/compare.py $(RULES)
REQUIREMENTS := build/requirements.stamp
CHARACTERISER := char/characterise.py char/latch.py char/spice.py char/measure.py char/logic.py \
	char/liberty.py char/cells.toml signoff/psmon.limits.toml
MODEL_WRITER := char/verilog.py char/libread.py char/logic.py char/thresholds.py char/thresholds.toml char/cells.toml
CORNER_MODELS := $(CORNERS:%=build/verilog/%/models.stamp)

BLOCK := build/block/readout.odb
BLOCK_SOURCES := block/readout.v block/readout.sdc block/config.mk block/dont_touch.tcl block/power_check.tcl \
	block/macro_place.tcl block/leaf_place.tcl block/tapcell.tcl block/pdn.tcl \
	block/route_load.py bench/detector_load.toml
ORFS_RESULTS := build/orfs/results/ihp-sg13g2/readout/base
PIN_ACCESS := build/pin_access/pass.stamp
# nproc follows OMP_NUM_THREADS, which stays 1 for ngspice
CORES := $(shell env -u OMP_NUM_THREADS nproc)

.PHONY: all cells extract lib models views block route_load array_response resizing resizing_arrays charge_budget \
	latch_boundary dly_pulse hold pin_access signoff test clean

all: signoff

cells: $(GDS) $(LEF)

# the Python packages the project imports, installed once into $(PYTHON) and again when the list changes
$(REQUIREMENTS): requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p $(@D) && touch $@

build/gds/psc_x1.gds: layout/psc_x1.py layout/dly.py $(SHARED) | $(REQUIREMENTS)
	cd layout && $(PYTHON) psc_x1.py ../$@

build/gds/psc4_x1.gds: layout/psc4.py layout/psc_x1.py layout/dly.py $(SHARED) | $(REQUIREMENTS)
	cd layout && $(PYTHON) psc4.py ../$@

build/gds/psc12_array.gds: layout/psc12.py layout/psc4.py layout/psc_x1.py layout/dly.py $(SHARED) | $(REQUIREMENTS)
	cd layout && $(PYTHON) psc12.py ../$@

build/gds/dly%_x1.gds: layout/dly.py $(SHARED) | $(REQUIREMENTS)
	cd layout && $(PYTHON) dly.py ../$@ dly$*_x1

build/gds/setflt_%_x1.gds: layout/setflt.py layout/dly.py $(SHARED) | $(REQUIREMENTS)
	cd layout && $(PYTHON) setflt.py ../$@ setflt_$*_x1

build/gds/srcap_x1.gds: layout/srcap.py layout/dly.py $(SHARED) | $(REQUIREMENTS)
	cd layout && $(PYTHON) srcap.py ../$@

build/lef/%.lef: build/gds/%.gds cells/%.cdl layout/lef.py $(SHARED) | $(REQUIREMENTS)
	cd layout && $(PYTHON) lef.py ../$< ../cells/$*.cdl $* ../$@ $(if $(filter $*,$(MACROS)),--block)

# the netlist that sign-off simulates, so characterisation uses it too
extract: $(NETLISTS)

build/extracted/%.spice: build/gds/%.gds cells/%.cdl
	$(SIGNOFF) extract $(CONFIG) $*

# the array's schematic instantiates psc4_x1 from its own file
build/extracted/psc12_array.spice: cells/psc4_x1.cdl

lib: $(LIBERTY)

# one job per cell and corner, so that make -j spreads them over the cores, and one merge per corner
define CHARACTERISE_CORNER
build/char/$(1)/%/result.json: build/extracted/%.spice lef/%.lef $(CHARACTERISER) | $(REQUIREMENTS)
	$(PYTHON) -m char.characterise cell $(1) $$*

build/lib/psmon_$(1).lib: $(CELLS:%=build/char/$(1)/%/result.json) $(CHARACTERISER) | $(REQUIREMENTS)
	$(PYTHON) -m char.characterise merge $(1) $$@ --cells $(CELLS)
endef
$(foreach corner,$(CORNERS),$(eval $(call CHARACTERISE_CORNER,$(corner))))

models: $(VERILOG) $(DATASHEETS)

build/verilog/%.v: build/lib/psmon_$(TYPICAL).lib $(MODEL_WRITER) | $(REQUIREMENTS)
	$(PYTHON) -m char.verilog $< build/verilog $*

# models of every corner from the committed Liberty files, for the readout test at each corner
build/verilog/%/models.stamp: lib/psmon_%.lib $(MODEL_WRITER) | $(REQUIREMENTS)
	$(PYTHON) -m char.verilog $< $(@D) $(CELLS)
	touch $@

build/datasheets/%.rst: $(LIBERTY) char/datasheet.py char/libread.py char/cells.toml char/thresholds.py char/thresholds.toml \
		char/stretch.py char/stretch.toml char/pulses.py char/pulses.toml bench/detector_load.toml | $(REQUIREMENTS)
	$(PYTHON) -m char.datasheet --lib-dir build/lib --out-dir build/datasheets $*

# the routed readout block, from the committed LEF and Liberty and the drawn GDS
block: $(BLOCK)

$(BLOCK): $(BLOCK_SOURCES) $(GDS) $(CELLS:%=lef/%.lef) $(CORNERS:%=lib/psmon_%.lib)
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME must name the OpenROAD-flow-scripts flow folder"; exit 1; }
	rm -rf build/orfs build/block
	mkdir -p build/block
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/build/orfs \
		PSMON_ROOT=$(CURDIR) > build/block/orfs.log 2>&1 || { tail -40 build/block/orfs.log; exit 1; }
	grep "^Total  " build/block/orfs.log | tail -1
	cp $(ORFS_RESULTS)/6_final.v build/block/readout.v
	cp $(ORFS_RESULTS)/1_2_yosys.v build/block/readout_synth.v
	cp $(ORFS_RESULTS)/6_final.gds build/block/readout.gds
	cp $(ORFS_RESULTS)/6_final.spef build/block/readout.spef
	$(PYTHON) -m block.route_load --judge
	cp $(ORFS_RESULTS)/6_final.odb $@

# the record of the routed detector nets, beside their stated load
route_load: $(BLOCK)
	$(PYTHON) -m block.route_load

# the study behind doc/array_response.rst and the stretch figures of the datasheets, not part of CI
array_response: build/extracted/psc_x1.spice build/extracted/psc4_x1.spice build/extracted/psc12_array.spice \
		| $(REQUIREMENTS)
	$(PYTHON) -m bench.array_response --corners $(CORNERS) --halve --stretch char/stretch.toml

# the resizing study behind doc/resizing.rst on schematics, then the adopted cell extracted, not part of CI
resizing: build/extracted/psc_x1.spice | $(REQUIREMENTS)
	$(PYTHON) -m bench.resizing
	$(PYTHON) -m bench.resizing --only $(ADOPTED) --netlist $<

# the Inverter 2 candidates on their own extracted psc4_x1 and psc12_array under the routed load, judged
# against the cell they were drawn to replace, not part of CI
ARRAY_CANDIDATES := nmos1_0u75 pmos2_1u2f2 pmos2_1u0f2 pmos2_0u8f2 nmos2_4u5 nmos2_5u nmos2_2u5x2 strap_metal3 \
	pmos2_1u2f2_nmos2_4u5 pmos2_1u0f2_nmos2_4u5 pmos2_0u8f2_nmos2_4u5 pmos2_0u8f2_nmos2_5u
ARRAY_CANDIDATES_TODAY := nmos1_0u75
resizing_arrays: | $(REQUIREMENTS)
	$(PYTHON) -m bench.candidate_arrays $(ARRAY_CANDIDATES)
	$(PYTHON) -m bench.resizing --today $(ARRAY_CANDIDATES_TODAY) \
		--arrays $(foreach name,$(ARRAY_CANDIDATES),$(name)=build/bench/resizing/arrays/$(name))

# the charge budget of the Inverter 2 detection threshold of the three arrays, not part of CI
charge_budget: build/extracted/psc_x1.spice build/extracted/psc4_x1.spice build/extracted/psc12_array.spice \
		| $(REQUIREMENTS)
	$(PYTHON) -m bench.charge_budget --corners $(CORNERS)

# the narrowest pulse that each delay cell passes, behind char/pulses.toml, not part of CI
dly_pulse: $(filter build/extracted/dly%,$(NETLISTS)) | $(REQUIREMENTS)
	$(PYTHON) -m bench.dly_pulse --out char/pulses.toml

# the range boundaries of the filter rungs at their capture latches, behind char/thresholds.toml
latch_boundary: build/extracted/setflt_s_x1.spice build/extracted/setflt_m_x1.spice build/extracted/srcap_x1.spice \
		| $(REQUIREMENTS)
	$(PYTHON) -m bench.latch_boundary setflt_s_x1
	$(PYTHON) -m bench.latch_boundary setflt_m_x1

# the readout block again with hold repair limited to the dly cells, its timing before repair and
# after routing at every corner, and the check of both
HOLD := build/hold/readout.odb
HOLD_REPORT := build/hold/timing.txt
HOLD_SOURCES := $(filter-out block/readout.sdc,$(BLOCK_SOURCES)) block/hold/config.mk block/hold/readout.sdc
HOLD_RESULTS := build/orfs_hold/results/ihp-sg13g2/readout/base
HOLD_LOGS := build/orfs_hold/logs/ihp-sg13g2/readout/base

hold: $(HOLD_REPORT)

$(HOLD): $(HOLD_SOURCES) $(GDS) $(CELLS:%=lef/%.lef) $(CORNERS:%=lib/psmon_%.lib)
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME must name the OpenROAD-flow-scripts flow folder"; exit 1; }
	rm -rf build/orfs_hold build/hold
	mkdir -p build/hold
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/hold/config.mk WORK_HOME=$(CURDIR)/build/orfs_hold \
		PSMON_ROOT=$(CURDIR) > build/hold/orfs.log 2>&1 || { tail -40 build/hold/orfs.log; exit 1; }
	grep "^Total  " build/hold/orfs.log | tail -1
	cp $(HOLD_LOGS)/4_1_cts.log $(HOLD_LOGS)/5_1_grt.log build/hold/
	cp $(HOLD_RESULTS)/4_1_pre_repair_hold_setup.odb build/hold/pre_repair.odb
	cp $(HOLD_RESULTS)/4_1_pre_repair_hold_setup.sdc build/hold/pre_repair.sdc
	cp $(HOLD_RESULTS)/6_final.v build/hold/readout.v
	cp $(HOLD_RESULTS)/6_final.gds build/hold/readout.gds
	cp $(HOLD_RESULTS)/6_final.spef build/hold/readout.spef
	cp $(HOLD_RESULTS)/6_final.odb $@

$(HOLD_REPORT): $(HOLD) block/hold/timing.tcl block/hold/readout.sdc block/hold_check.py block/cell_counts.py \
		$(CORNERS:%=lib/psmon_%.lib) | $(REQUIREMENTS)
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME must name the OpenROAD-flow-scripts flow folder"; exit 1; }
	$(PYTHON) -m block.hold_check --measure pre_repair routed --report $@.partial
	mv $@.partial $@

# the committed LEF of every row cell at every phase of the platform's tracks and of the tech LEF's pitches
pin_access: $(PIN_ACCESS)

$(PIN_ACCESS): $(wildcard lef/*.lef) block/pin_access.py block/pin_access.tcl
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME must name the OpenROAD-flow-scripts flow folder"; exit 1; }
	rm -f $@
	$(PYTHON) -m block.pin_access --threads $(CORES) --out $(@D)
	touch $@

# copy rebuilt views over the committed ones, after a change that moves them
views: $(LEF) $(LIBERTY) $(VERILOG) $(DATASHEETS)
	cp -p $(LEF) lef/
	cp -p $(LIBERTY) lib/
	cp -p $(VERILOG) verilog/
	mkdir -p doc/datasheets && cp -p $(DATASHEETS) doc/datasheets/

signoff: cells lib models block hold
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(HOLD_CONFIG)

test: extract block hold $(PIN_ACCESS) $(CORNER_MODELS) $(REQUIREMENTS)
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
