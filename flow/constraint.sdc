# Calibration FSM constraints

current_design cal_fsm

# Clock
# CLK runs at 1 MHz in the product. It is timed at 100 ns so the slack
# stays on the scale of the logic's own delays and a slow path still shows.
create_clock -name CLK -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks CLK]
set_clock_uncertainty -hold 0.1 [get_clocks CLK]

# Derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {en cmp}]
set_load 0.02 [all_outputs]

# Asynchronous inputs and analog outputs
# EN only clears the synchroniser, and CMP comes from the comparator a whole
# period before the FSM reads it. The outputs set switches and the
# comparator's phases in the analog blocks, which have no clock of their own.
# Every port path keeps a 10 ns bound in place of a clock budget, and has no
# hold check.
set_max_delay 10 -ignore_clock_latency -from [get_ports {en cmp}]
set_false_path -hold -from [get_ports {en cmp}]
set_max_delay 10 -ignore_clock_latency -to [all_outputs]
set_false_path -hold -to [all_outputs]
