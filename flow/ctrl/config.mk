# Control logic flow
export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM = ihp-sg13g2
SOURCE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

export VERILOG_FILES = $(SOURCE_ROOT)/rtl/ctrl.sv
export SDC_FILE = $(SOURCE_ROOT)/flow/ctrl/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
# The kit's grid needs a core at least 54 um on each side for its TopMetal stripes.
export DIE_AREA = 0 0 93.12 97.02
export CORE_AREA = 17.76 18.90 75.36 79.38
export PLACE_DENSITY = 0.3

# Place without timing: the resizer's rebuffering inside timing-driven placement stops on the
# switch loads (RSZ-2008), and repair_design after placement buffers them anyway.
export GPL_TIMING_DRIVEN = 0

# No clock, so no tree and no repair after it
export SKIP_CTS_REPAIR_TIMING = 1

# Filler cells, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
