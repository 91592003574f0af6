# CLOCK
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT BUDGETS
# Port delays count from the mean clock arrival at the registers.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The comparator is strobed as clk falls in a cycle with cmp_en high, and its latch settled at
# most 1.46 ns after the fall in calibration runs at ss_cold and ss_hot on the extracted core.
# 2 ns is allowed. The strobe comes from the clk pin through the analog clock generator, not
# through this block's tree, so this budget counts from the pin. The latch holds its decision
# until the next strobe.
set_input_delay -clock clk -max 7.0 [get_ports cmp]
set_input_delay -clock clk -min 0.5 [get_ports cmp]

# The clock generator gates the strobe with cmp_en in clk's low half, so every output must
# settle 1 ns before clk falls.
set_output_delay {*}$outside -max 6.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# POWER-DOWN
# pd is asynchronous to clk, so its release is bounded and has no removal check. The input delay
# only gives pd a clock. Only count[0] changes in the first cycle after release, so a register that
# leaves power-down a cycle late costs one cycle of the wait.
set_input_delay {*}$outside 0.0 [get_ports pd]
set_max_delay 3.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
