export DESIGN_NAME = stadac_decoder
export PLATFORM = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export VERILOG_FILES = $(FLOW_DIR)/../rtl/stadac_decoder.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The flow repairs one corner unless it is given both.
CELL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# POWER-DOWN CURRENT
# The clock and the codes keep switching in power-down. Port buffers on d and a clock tree on clk would switch with
# them and draw DVDD current, so neither is placed. The tree would only balance three clock pins.
export DONT_BUFFER_PORTS = 1
export PRE_CTS_TCL = $(FLOW_DIR)/cts.tcl
