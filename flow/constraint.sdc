# CLOCK
# The frame runs on 1 MHz; the logic would close far faster.
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# INPUTS
set asynchronous [get_ports {rst_n range}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_input_delay 0 -clock clk $asynchronous
# rst_n and range change at any time and each ends on a two-flop synchroniser: no hold
# check, only a short way from the pin to the first stage
set_max_delay 5 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# OUTPUTS
# Settled within half a cycle. Each drives one level shifter's input inverter, about
# 2 fF; 10 fF leaves room for the wire to it.
set_output_delay -max [expr {0.5 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_load 0.010 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
