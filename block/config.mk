export DESIGN_NAME = readout
export DESIGN_NICKNAME = readout
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PSMON_ROOT)/block/readout.v
export SDC_FILE = $(PSMON_ROOT)/block/readout.sdc

# the library's own views beside the kit's
export PSMON_CELLS = psc_x1 psc4_x1 psc12_array dly1_x1 dly2_x1 dly4_x1 setflt_s_x1 setflt_m_x1 srcap_x1
export ADDITIONAL_LEFS = $(foreach cell,$(PSMON_CELLS),$(PSMON_ROOT)/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(PSMON_CELLS),$(PSMON_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS = $(PSMON_ROOT)/lib/psmon_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(PSMON_ROOT)/lib/psmon_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(PSMON_ROOT)/lib/psmon_fast_1p32V_m40C.lib

# the project cells are buffers to the resizer, so it must never pick one, nor remove a placed one
export DONT_USE_CELLS = $(PSMON_CELLS)
export BUFFER_PORTS_ARGS = -buffer_cell sg13g2_buf_1
export PRE_FLOORPLAN_TCL = $(PSMON_ROOT)/block/dont_touch.tcl
export POST_PDN_TCL = $(PSMON_ROOT)/block/power_check.tcl

# psc12_array macros, placed under the platform's stripes and joined to them by a macro grid
export MACRO_PLACEMENT_TCL = $(PSMON_ROOT)/block/macro_place.tcl
export MACRO_PLACE_HALO = 2.4 2.4
# the leaves stand one halo beside their macros; the placement stage no longer sees MACRO_PLACE_HALO
export PSMON_LEAF_GAP = $(firstword $(MACRO_PLACE_HALO))
export TAPCELL_TCL = $(PSMON_ROOT)/block/tapcell.tcl
export PRE_GLOBAL_PLACE_SKIP_IO_TCL = $(PSMON_ROOT)/block/leaf_place.tcl
export PDN_TCL = $(PSMON_ROOT)/block/pdn.tcl

# the platform's power ring needs a core of about 100 um; the core reaches x 128 so that the macro
# under the TopMetal1 stripe at x 114.64 fits with its Metal4 supplies clear of that stripe
export DIE_AREA = 0 0 153 150
export CORE_AREA = 25 25 128 125
export PLACE_DENSITY = 0.35

# timing-driven placement crashed in repair_design on this block (signal 11 after 6.5 min)
export GPL_TIMING_DRIVEN = 0
