# ORFS design config of the axle_chain block (platform ihp-sg13g2).
# axle.signoff.block runs the flow and sets, from the cell list (every cell
# with the "block" view):
#   AXLE_VERILOG   the chain's Verilog, generated into the run folder
#   AXLE_SHIFTERS  the Axle masters in the chain, shifters and level-shifting
#                  flops (read by the Tcl below)
#   AXLE_VDDL_INPUTS  master/pin of their VDDL-domain data inputs (keep_shifters.tcl)
#   AXLE_GDS       the GDS file of each of them
#   AXLE_LEF / AXLE_LIB  the Axle LEF (every cell) and Liberty (the cells with
#                  a Liberty view; the others are black boxes, untimed)
#   AXLE_DIE_AREA / AXLE_CORE_AREA  the die, grown so that it has n + 1 R0
#                  double-height rows for n shifters (one per shifter above the first)
BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
AXLE_ROOT := $(abspath $(BLOCK_DIR)/..)

export DESIGN_NAME     = axle_chain
export DESIGN_NICKNAME = axle_chain
export PLATFORM        = ihp-sg13g2

# Default for `make print-LIB_FILES` without axle.signoff.block (tests/test_sdc.py).
export AXLE_LIB ?= $(AXLE_ROOT)/build/lib/axle_typ_1p20V_25C.lib

export VERILOG_FILES = $(AXLE_VERILOG)
export SDC_FILE      = $(BLOCK_DIR)/constraint.sdc

# ADDITIONAL_LIBS alone does not reach the timing libraries: TYP is the corner used.
export ADDITIONAL_LEFS     = $(AXLE_LEF)
export ADDITIONAL_TYP_LIBS = $(AXLE_LIB)
export ADDITIONAL_GDS      = $(AXLE_GDS)
export ADDITIONAL_SITES    = AxleSite2H

# The one timing corner of the flow and its RC: the kit's typical Liberty
# (TYP_LIB_FILES, 1.2 V 25 C) with the platform's layer RC.
export LAYER_PARASITICS_FILE = $(PLATFORM_DIR)/setRC.tcl

# A shifter's function is a buffer: keep synthesis and repair from using or
# removing it.
export DONT_USE_CELLS += $(AXLE_SHIFTERS)
export DONT_BUFFER_PORTS = 1

# axle.signoff.block.floorplan: the platform's power ring wants a core of 100 um or more.
export DIE_AREA  = $(AXLE_DIE_AREA)
export CORE_AREA = $(AXLE_CORE_AREA)
export PLACE_DENSITY = 0.30

# No dummy clock loads: CTS would add a buffer whose output floats, a pin
# that the kit's LVS finds on one side only.  The other arguments are ORFS's own.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load

export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/keep_shifters.tcl
export PDN_TCL           = $(BLOCK_DIR)/pdn.tcl
export POST_PDN_TCL      = $(BLOCK_DIR)/restore_rows.tcl

# Fill cells alone: the kit's decap cells break rule M1.b in the merged GDS.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 42
