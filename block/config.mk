# ORFS design config of the axle_chain block (platform ihp-sg13g2).
# The Axle views come in through AXLE_LEF / AXLE_LIB / AXLE_GDS so that a
# stand-in can replace them while a view is missing.
BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
AXLE_ROOT := $(abspath $(BLOCK_DIR)/..)

export DESIGN_NAME     = axle_chain
export DESIGN_NICKNAME = axle_chain
export PLATFORM        = ihp-sg13g2

export AXLE_LEF ?= $(AXLE_ROOT)/lib/axle.lef
export AXLE_LIB ?= $(AXLE_ROOT)/build/lib/axle_typ_1p20V_25C.lib
export AXLE_GDS ?= $(AXLE_ROOT)/build/gds/axle_lsup_1.gds

export VERILOG_FILES = $(BLOCK_DIR)/axle_chain.v
export SDC_FILE      = $(BLOCK_DIR)/constraint.sdc

# ADDITIONAL_LIBS alone does not reach the timing libraries: TYP is the corner used.
export ADDITIONAL_LEFS     = $(AXLE_LEF)
export ADDITIONAL_TYP_LIBS = $(AXLE_LIB)
export ADDITIONAL_GDS      = $(AXLE_GDS)
export ADDITIONAL_SITES    = AxleSite2H

# The one timing corner of the flow and its RC: the kit's typical Liberty
# (TYP_LIB_FILES, 1.2 V 25 C) with the platform's layer RC.
export LAYER_PARASITICS_FILE = $(PLATFORM_DIR)/setRC.tcl

# The shifter's function is a buffer: keep synthesis and repair from using or
# removing it.
export DONT_USE_CELLS += axle_lsup_1
export DONT_BUFFER_PORTS = 1

# The platform's power ring wants a core of 100 um or more.
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 17.5 17.5 132.5 132.5
export PLACE_DENSITY = 0.30

export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/keep_shifters.tcl
export PDN_TCL           = $(BLOCK_DIR)/pdn.tcl
export POST_PDN_TCL      = $(BLOCK_DIR)/restore_rows.tcl

# Fill cells alone: the kit's decap cells break rule M1.b in the merged GDS.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 42
export NUM_CORES ?= 2
