# ------------------------------------------------------------------------------
# config.mk
# OpenROAD-flow-scripts design of the Undel block
# ------------------------------------------------------------------------------

BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = undel_block
export DESIGN_NICKNAME = undel_block
export PLATFORM        = sky130hs

export VERILOG_FILES = $(BLOCK_DIR)/block.v
export SDC_FILE      = $(BLOCK_DIR)/constraint.sdc

# Library views, passed in by python -m undel.block
export ADDITIONAL_LEFS = $(UNDEL_LEFS)
export ADDITIONAL_LIBS = $(UNDEL_LIBS)
export ADDITIONAL_GDS  = $(UNDEL_GDS)

# ==============================================================================
# Floorplan
# ==============================================================================

# The platform's met4 and met5 straps need a core of about 29 um a side.
# The core edges fall on the site grid (0.48 um by 3.33 um).
export DIE_AREA      = 0 0 40.32 46.62
export CORE_AREA     = 5.28 6.66 35.04 39.96
export PLACE_DENSITY = 0.70

# The platform's config.mk sets TAP_CELL_NAME with a plain assignment after
# this file is read, so the tap is named in the design's own script
export TAPCELL_TCL = $(BLOCK_DIR)/tapcell.tcl

# set_dont_touch keeps every Undel instance through the floorplan's unbuffer
# and the later resizing; the PDN hooks lift it while supplies are connected,
# because global_connect skips an instance marked do not touch
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/dont_touch.tcl
export PRE_PDN_TCL       = $(BLOCK_DIR)/pdn_open.tcl
export POST_PDN_TCL      = $(BLOCK_DIR)/dont_touch.tcl

# Port buffers would be hs cells
export DONT_BUFFER_PORTS = 1

# The machine has no SPICE netlist of the hs cells, so an hs cell with devices
# can't pass LVS in the block. Only the platform's fill cells stay usable.
HS_LEF = $(FLOW_HOME)/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef
export DONT_USE_CELLS := $(shell awk '$$1 == "MACRO" && $$2 !~ /__fill_[1248]$$/ { print $$2 }' $(HS_LEF))

# ==============================================================================
# Placement, clock tree, routing
# ==============================================================================

# Timing-driven global placement calls remove_buffers
export GPL_TIMING_DRIVEN = 0

# The resizer takes no cell named clkbuf as a data buffer, and the library has
# no other buffer yet, so repair_design and clock_tree_synthesis stop with
# RSZ-0022. The hooks put a limit check in place of repair_design and leave
# clock-tree synthesis out.
export PRE_RESIZE_TCL         = $(BLOCK_DIR)/limits.tcl
export PRE_CTS_TCL            = $(BLOCK_DIR)/cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export CTS_BUF_LIST           = undel__clkbuf_4

# Divider and reset paths for the block's report, after the final timing
export POST_FINAL_REPORT_TCL = $(BLOCK_DIR)/paths.tcl

export OR_SEED = 1
