# Study block: one array, from library cells or from kit cells

WAMUL_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
# WAMUL_DESIGN, WAMUL_NETLIST, WAMUL_CELLS and WAMUL_LIBRARY come from flow/route.sh

export DESIGN_NAME = $(WAMUL_DESIGN)
export DESIGN_NICKNAME = $(WAMUL_DESIGN)
export PLATFORM = sky130hd

# synthesis only links the generated structural netlist
export VERILOG_FILES = $(WAMUL_NETLIST)
export SYNTH_NETLIST_FILES = $(VERILOG_FILES)
export SDC_FILE = $(WAMUL_ROOT)/flow/constraint.sdc

# read the library views only for the library's array
ifeq ($(WAMUL_LIBRARY),1)
export ADDITIONAL_LEFS = $(WAMUL_ROOT)/lef/wamul.lef
export ADDITIONAL_LIBS = $(WAMUL_ROOT)/liberty/wamul_tt.lib
export ADDITIONAL_GDS = $(foreach cell,$(WAMUL_CELLS),$(WAMUL_ROOT)/build/$(cell).gds)
endif

# keep every array instance as generated
export PRE_FLOORPLAN_TCL = $(WAMUL_ROOT)/flow/keep_cells.tcl

# One die for both arrays, so that both have the same port positions and port wires. It holds
# the library array at about 36 % of the core and leaves the power grid its 30 um.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 10 10 90 90
export PLACE_DENSITY = 0.55
