# ORFS design config of the axle_chain block (platform ihp-sg13g2).
# axle.signoff.block runs the flow and sets, from the cell list (every cell
# with the "block" view):
#   AXLE_VERILOG   the chain's Verilog, generated into the run folder
#   AXLE_SHIFTERS  the Axle masters in the chain (read by the Tcl below)
#   AXLE_GDS       the GDS file of each of them
#   AXLE_LEF / AXLE_LIB  the Axle LEF and Liberty (every cell in each)
#   AXLE_DIE_AREA / AXLE_CORE_AREA  the die, grown so that the shifter column
#                  has one R0 double-height row for each shifter
BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
AXLE_ROOT := $(abspath $(BLOCK_DIR)/..)

export DESIGN_NAME     = axle_chain
export DESIGN_NICKNAME = axle_chain
export PLATFORM        = ihp-sg13g2

export AXLE_LEF ?= $(AXLE_ROOT)/lib/axle.lef
export AXLE_LIB ?= $(AXLE_ROOT)/build/lib/axle_typ_1p20V_25C.lib
export AXLE_VERILOG ?=
export AXLE_SHIFTERS ?=
export AXLE_GDS ?=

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

# The platform's power ring wants a core of 100 um or more.
export AXLE_DIE_AREA  ?= 0 0 150 150
export AXLE_CORE_AREA ?= 17.5 17.5 132.5 132.5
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
export NUM_CORES ?= 2
