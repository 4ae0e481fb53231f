# kird_ctrl in the stock sky130hd flow, run from the project root

KIRD_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = kird_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(KIRD_ROOT)/rtl/kird_ctrl.sv
export SDC_FILE = $(KIRD_ROOT)/flow/kird_ctrl.sdc
export IO_CONSTRAINTS = $(KIRD_ROOT)/flow/kird_ctrl_pins.tcl
export WORK_HOME = $(KIRD_ROOT)/build/flow
export NUM_CORES = 1

# Slow and fast corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Die, large enough for a strap of the stock grid's met4 and met5 (27 um pitch)
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.3

# The block has no register, so the clock tree step finds nothing to build
export SKIP_CTS_REPAIR_TIMING = 1

# The block sits inside the macro next to its analog neighbours, so its ports
# get no buffers of their own; each output is sized for its load instead.
export DONT_BUFFER_PORTS = 1

# Timing-driven placement starts by removing buffers, which would turn en_n
# back into a wire from pd and leave the header gate on the PD pin.
export GPL_TIMING_DRIVEN = 0

# The platform's own copy of the cell layouts is older than the kit's, and its buf_16 fails
# Magic's licon.8a, so the routed GDS takes the cells from the kit. The platform's
# configuration, read after this file, would set them again without override.
override export GDS_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
