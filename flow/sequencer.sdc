# Timing constraints of the ADC sequencer

# Clock
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n}]

# The comparator's output inverter is a small thick-oxide pair on the logic
# rail, far weaker than any core cell, so cmp gets a slow edge instead.
set_input_transition 1.0 [get_ports cmp]

# Inputs
# rst_n is asynchronous and reset_sync re-times its release, so these only
# bound the paths into that register.
set_input_delay -clock clk -max 5.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.5 [get_ports rst_n]

# cmp follows the bus, which moves a tap delay (2.4 ns at least) after the
# tap bits, so it never changes in the first 2 ns of a cycle. A trip up to
# 2 ns before an edge is still caught by that edge.
set_input_delay -clock clk -max 18.0 [get_ports cmp]
set_input_delay -clock clk -min 2.0 [get_ports cmp]

# Loads
# A level shifter input takes 34 to 42 fF and a tap delay input 48 to 59 fF
# over the corners, and we add 20 fF of wire to each.
set phase_ports [get_ports {az ms mr fbsw sadc1 sadc2}]
set tap_ports [get_ports {tap[*]}]
set data_ports [get_ports {code[*] valid}]

set_load 0.065 $phase_ports
set_load 0.080 $tap_ports
set_load 0.020 $data_ports

# Phase outputs
set_output_delay -clock clk -max 18.0 [get_ports {ms mr sadc1 sadc2}]
set_output_delay -clock clk -min 0.0 [get_ports {ms mr sadc1 sadc2}]

# AZ comes only from a falling-edge register
set_output_delay -clock clk -clock_fall -max 18.0 [get_ports az]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports az]

# FBSW and the tap bits
# FBSW must open before the string moves. The margin is smallest at ff_cold,
# where the tap delay takes 2.37 ns, the level shifter opens in 0.39 ns and
# the switch gate falls in 0.5 ns more, so FBSW may trail the earliest tap bit
# by 1.48 ns. We allow 1.2 ns between the two limits below.
set fbsw_max 1.5
set tap_min 0.3

# FBSW opens within 1.5 ns of the rising edge
set_output_delay -clock clk -max [expr {20.0 - $fbsw_max}] [get_ports fbsw]
set_output_delay -clock clk -min 0.0 [get_ports fbsw]

# No tap bit moves before 0.3 ns, so its tap delay starts after FBSW's
set_output_delay -clock clk -max 18.0 $tap_ports
set_output_delay -clock clk -min [expr {-$tap_min}] $tap_ports

# Falling-edge paths into FBSW and SADC1
# coarse_hold closes FBSW and sadc1_early closes SADC1 at cycle 0.5, half a
# cycle before MS closes. We hold them to 2 ns after the falling edge, like
# the phases on the rising edge, which leaves the level shifter's slow closing
# edge (3.3 ns at most) well inside the half cycle. A path delay that ends at
# a port still has the port's output delay taken off, so the value adds it back.
set fall_max 2.0
set_max_delay -fall_from [get_clocks clk] -to [get_ports fbsw] [expr {$fall_max + 20.0 - $fbsw_max}]
set_max_delay -fall_from [get_clocks clk] -to [get_ports sadc1] [expr {$fall_max + 18.0}]

# Code and VALID go to the column readout, which samples them on the next
# rising edge. Half the period is left for its wiring.
set_output_delay -clock clk -max 10.0 $data_ports
set_output_delay -clock clk -min 0.0 $data_ports
