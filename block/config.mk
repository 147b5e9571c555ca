# ============================================================================
# config.mk   OpenROAD flow settings of the micropipeline block
# ============================================================================

BLOCK_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
REPO_DIR  := $(patsubst %/,%,$(dir $(BLOCK_DIR)))
BRENK     := brk_c2_x1 brk_c2a_x1 brk_c2r_x1 brk_mutex2_x1

export DESIGN_NAME     = micropipe
export DESIGN_NICKNAME = micropipe
export PLATFORM        = ihp-sg13g2

# A hand-written structural netlist, so synthesis is skipped
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/micropipe.v
export SDC_FILE            = $(BLOCK_DIR)/micropipe.sdc

# Brenk views: committed LEF and Liberty, GDS as built
export ADDITIONAL_LEFS      = $(foreach cell,$(BRENK),$(REPO_DIR)/lef/$(cell).lef)
export ADDITIONAL_TYP_LIBS  = $(REPO_DIR)/lib/brenk_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(REPO_DIR)/lib/brenk_slow_1p08V_125C.lib
export ADDITIONAL_GDS       = $(foreach cell,$(BRENK),$(REPO_DIR)/build/cells/$(cell)/$(cell).gds)

# Metal2 and Metal4 at the kit's 0.48 um, where the platform lays 0.42 um
export MAKE_TRACKS = $(REPO_DIR)/route/tracks.tcl

export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/keep.tcl

export CORE_UTILIZATION  = 20
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60

# Fill cells only, because the decap cells break rule M1.b next to some cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# No clock, so timing-driven steps have nothing to work on
export GPL_TIMING_DRIVEN       = 0
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING  = 1
