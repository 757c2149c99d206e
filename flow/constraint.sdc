current_design stadac_decoder

# CLOCK
set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_input_transition 0.2 [get_ports clk] ;# the clock source's 200 ps edges

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CODE INPUTS
# The MCU's registers launch d on the rising clk edge, with a fifth of the period for their clock to output and
# wiring. They must hold d for 1 ns after that edge at this pin, which covers the clock gate's delay to the
# register at the slow corner, so no hold delay is placed on d where it would switch with every code in
# power-down.
set_input_delay -clock clk -max [expr 0.2 * $period] [get_ports d*]
set_input_delay -clock clk -min 1.0 [get_ports d*]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports d*]

# POWER-DOWN
# pd is asynchronous. It resets the synchroniser at once and is released through its two flops, so no path from
# it is timed.
set_input_delay -clock clk 0.0 [get_ports pd]
set_false_path -from [get_ports pd]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports pd]

# SEGMENT OUTPUTS
# Each retiming flip-flop captures t on the falling edge of the analog clock gate's output, which follows the
# falling clk edge by the gate's delay. Setup takes no credit for that delay and keeps 1 ns for the flip-flop's
# setup. Hold charges the gate's longest delay and the flip-flop's hold, 2 ns together, against the half period.
set_output_delay -clock clk -clock_fall -max 1.0 [get_ports t*]
set_output_delay -clock clk -clock_fall -min -2.0 [get_ports t*]
set_load 0.05 [get_ports t*] ;# wiring to a retiming flip-flop and its D input
