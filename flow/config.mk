# Calibration FSM on sky130hd

export DESIGN_NAME = cal_fsm
export PLATFORM = sky130hd

# Design files, copied beside this file by benches/flow.py
export VERILOG_FILES = $(dir $(DESIGN_CONFIG))cal_fsm.sv
export SDC_FILE = $(dir $(DESIGN_CONFIG))constraint.sdc

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Repair at both ends of the product's range (1.62 to 1.98 V, 0 to 70 C):
# slow is ss at -40 C and 1.60 V, fast is ff at -40 C and 1.95 V. At 1.60 V
# the cold ss view is the slower one, through temperature inversion.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# A few hundred cells route clean in a handful of passes; what is left after
# 20 passes is reported as violations
export DETAILED_ROUTE_END_ITERATION = 20
