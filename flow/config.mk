export DESIGN_NAME = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
STANDARD_CELL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/sar_ctrl.sdc

# CORNERS
# Slow at -40 C: at 1.60 V the cells are slower cold than hot. Fast is the
# quickest Liberty of the kit, which has none at 1.98 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STANDARD_CELL_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(STANDARD_CELL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# CELLS
# The platform's GDS copies of these break licon.8a (poly overlap of a poly
# contact) under the kit's Magic deck, which the kit's own GDS of the same cells passes.
export DONT_USE_CELLS = sky130_fd_sc_hd__a2111oi_0 sky130_fd_sc_hd__buf_16 \
	sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s18_1

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# REPAIR
# hold margin for the supply between 1.95 and 1.98 V
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# ROUTING
export OR_SEED = 7
