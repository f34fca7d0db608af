# Library block: EM1 and EM4 side by side on shared operands

WAMUL_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
# WAMUL_CELLS, the library cells, comes from flow/route.sh

export DESIGN_NAME = wamul_lib_block
export DESIGN_NICKNAME = wamul_lib_block
export PLATFORM = sky130hd

# synthesis only links the generated structural netlist
export VERILOG_FILES = $(WAMUL_ROOT)/build/block/lib/wamul_lib_block.v
export SYNTH_NETLIST_FILES = $(VERILOG_FILES)
export SDC_FILE = $(WAMUL_ROOT)/flow/constraint.sdc

export ADDITIONAL_LEFS = $(WAMUL_ROOT)/lef/wamul.lef
export ADDITIONAL_LIBS = $(WAMUL_ROOT)/liberty/wamul_tt.lib
export ADDITIONAL_GDS = $(foreach cell,$(WAMUL_CELLS),$(WAMUL_ROOT)/build/$(cell).gds)

# keep every library instance as drawn
export PRE_FLOORPLAN_TCL = $(WAMUL_ROOT)/flow/keep_cells.tcl

export DIE_AREA = 0 0 140 140
export CORE_AREA = 10 10 130 130
export PLACE_DENSITY = 0.55
