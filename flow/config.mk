export DESIGN_NAME = kf_tune
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/kf_tune.sv $(PROJECT_ROOT)/flow/kf_clock_gate.v
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# the kit's model of this hold delay cell leaks 0.54 uA at ss, 1.9 V and 0 C, where a pfet_01v8_hvt bin of it
# fails the model's parameter check, against 0.04 nA at ff and 70 C, so hold repair takes other cells
export DONT_USE_CELLS = sky130_fd_sc_hd__dlygate4sd3_1

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65

# repair at the slow and fast corners
# the margins cover the step from the flow's parasitics to the bench's timing of the routed ones
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
