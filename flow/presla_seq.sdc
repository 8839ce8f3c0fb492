# CLOCK
# The chip's 10 MHz clock, with 0.5 ns of jitter and skew from the chip's tree against setup.
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# A buf_4 of the chip's logic drives every input but gain, which comes from the kit and2_1 with EN
# that presla_top draws beside the block. bias_en, gain_sel and clamp go to kit buffers in the
# macro, ready to the chip's logic; 20 fF stands for the pin and a route of a few hundred microns.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {clk en rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__and2_1 -pin X [get_ports gain]
set_load 0.02 [all_outputs]

# PORT DELAYS
# Delays count from the mean clock arrival at our registers once the tree is built. en, rst_n and
# GAIN come from the chip's power control and logic, which may run on another clock; where they
# run on clk, they arrive 30 ns at most after an edge, with the wiring across the die. The outputs
# leave 30 ns of the period to the kit buffers in the macro and to the chip's logic.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 30 [get_ports {en rst_n gain}]
set_input_delay {*}$outside -min 1 [get_ports {en rst_n gain}]
set_output_delay {*}$outside -max 30 [get_ports {bias_en clamp gain_sel ready}]
set_output_delay {*}$outside -min 0 [get_ports {bias_en clamp gain_sel ready}]

# ASYNCHRONOUS INPUTS
# en, rst_n and gain may change at any time, so a bound takes the place of the period: 40 ns after
# the edge of their input delay leaves 10 ns inside the macro to the clock gate's GATE, to every
# register's RESET_B or SET_B and to gain_first's D.
# Removal, the gate's hold and gain_first's hold are not checked: the clock gate's latch and the
# two-stage synchronisers take a late en or gain, and at the first edge after a clear only
# sync_first and gain_first, the synchronisers' first stages, can have D unlike their reset value.
set_max_delay 40 -ignore_clock_latency -from [get_ports {en rst_n gain}]
set_false_path -hold -from [get_ports {en rst_n gain}]

# GAIN TO READY
# ready falls through gates alone when gain differs from gain_sel, so this path is bounded apart.
# The bound takes in both port budgets and leaves 10 ns inside the macro, as for en and rst_n:
# a GAIN launched on clk then takes READY low before the chip's next edge (30 + 10 + 30 ns).
set_max_delay 70 -ignore_clock_latency -from [get_ports gain] -to [get_ports ready]
