# DESIGN
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = mica_lock_logic
export DESIGN_NICKNAME = mica_lock_logic
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# The kit's full-adder cells ripple, and the 16-bit gain difference through them missed setup at
# the cold slow corner (doc/failures/flow-ripple-adder.md). Yosys's own adders leave ABC free to
# restructure the carry.
export ADDER_MAP_FILE :=

# CORNERS
# At 1.60 V the kit's cells are slower cold than hot, so the slow corner is timed at both ends of
# the temperature range. Both supplies lie beyond the macro's 1.71 to 1.89 V.
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS             = slow slow_cold fast
export SLOW_LIB_FILES      = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export SLOW_COLD_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES      = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND REPAIR
export CORE_UTILIZATION  = 40
export HOLD_SLACK_MARGIN = 0.1

# Worst slack of each corner, beside the final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
