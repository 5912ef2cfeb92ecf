# ============================================================================
# config.mk   stock OpenROAD flow settings of dllx4_ctrl on asap7
# ============================================================================

FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export PLATFORM           = asap7
export DESIGN_NAME        = dllx4_ctrl
export VERILOG_FILES      = $(FLOW_CONFIG_DIR)/../rtl/dllx4_ctrl.sv
export SDC_FILE           = $(FLOW_CONFIG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# Synthesis maps at the slow corner, and repair and the reports see both.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# ----------------------------------------------------------------------------
# Repair
# ----------------------------------------------------------------------------

# Hold is repaired 20 ps past zero, so the 5 % derate of the final timing
# report leaves it met at the fast corner.
export HOLD_SLACK_MARGIN = 20

# A far-missed clock stalls the router after the incremental repair of global
# route (DRT-9419), and the logic has nanoseconds of setup slack at its own
# clock, so that repair and the last-gasp pass are left out.
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP          = 1

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

export NUM_CORES ?= 2
export OR_SEED    = 1
