current_design burst_controller

set clk_period 3.279
create_clock -name clk -period $clk_period [get_ports clk]

# The clk pin of the IP reaches the controller through clock_gate, 0.06 ns (fast) to 0.14 ns (slow) with an
# edge of 0.05 ns. The ports are timed against the clk rise at the pin, a virtual clock, because the codes and
# the LO are timed from it.
set_clock_latency -source -min 0.06 [get_clocks clk]
set_clock_latency -source -max 0.14 [get_clocks clk]
set_input_transition 0.05 [get_ports clk]
create_clock -name clk_pin -period $clk_period

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# code inputs
# The testbench frame's code sources change 1.74 ns after the clk rise and reach the pins through
# sg13g2_buf_1, so the codes arrive 1.75 to 1.9 ns after the clk rise at the pins.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {code[*] rst_n pd}]
set_input_delay -max 1.9 -clock clk_pin [get_ports {code[*]}]
set_input_delay -min 1.75 -clock clk_pin [get_ports {code[*]}]

# pd and rst_n are asynchronous. The pd release passes the two-flop synchroniser, and the release of rst_n is
# not timed against clk at the pins.
set_false_path -from [get_ports {pd rst_n}]

# outputs
# Each output drives an sg13g2_buf_2 into its retiming latch, which captures on the lo8 fall. In the lo_divider
# testbench the data comes from an sg13g2_dfrbp_1 on the clk pin (0.16 ns to 0.34 ns after the clk rise), and the
# latches keep at least 0.82 ns of setup (ss_cold) and 0.61 ns of hold (ss_hot) over every divider start case.
# Spent down to the 150 ps of the capture_slack row, that leaves each output valid from 0.12 ns before to
# 1.0 ns after the clk rise at the pins.
set_load 0.005 [all_outputs]
set_output_delay -max [expr {$clk_period - 1.0}] -clock clk_pin [all_outputs]
set_output_delay -min 0.12 -clock clk_pin [all_outputs]
