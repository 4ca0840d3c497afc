export DESIGN_NAME = driver_control
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../../logic/driver_control.sv $(DESIGN_DIR)/../../logic/wake_sequencer.sv \
    $(DESIGN_DIR)/../../logic/offset_trim.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# the flow drops SDC_FILE before the clock tree, so the post-tree step reads this one
export SEQUENCER_SDC = $(SDC_FILE)

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# timing repair after the tree, with port budgets counted from the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
