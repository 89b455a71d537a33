# cal_ctrl timing at 10 MHz
current_design cal_ctrl

# clock
# The bench clock has 200 ps edges.
create_clock -name clk -period 100 [get_ports clk]
set_clock_transition 0.2 [get_clocks clk]

# cell and net derate, applied at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs
# The calibration comparator fires a few nanoseconds into the clock after cycle B (p1 delayed by about
# 1 ns, then the latch) and holds cmp until the next strobe, so cmp is settled long before 20 ns and
# cannot move within 1 ns of the edge. In that clock cmp reaches trim without a register, so the path
# must fit between this delay and the outputs' own. The reset is given the same window.
set data_inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max 20 $data_inputs
set_input_delay -clock clk -min 1 $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $data_inputs

# outputs
# Every control goes through a logic-supply buffer into a latch that is open while p1 is high and closes
# near 50 ns. We keep 5 ns for the buffer and latch setup, so outputs must settle within 45 ns
# (a 55 ns output delay). The latch is open at the rising edge, so a late change there is harmless.
set_output_delay -clock clk -max 55 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.01 [all_outputs]
