# Sequencer constraints

# Mean clock arrival, as signoff counts port budgets
source /opt/signoff/sdc.tcl

# Clock
set period 23.364
create_clock -name clk -period $period [get_ports clk]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and loads
# The clock comes from clkgen's sequencer inverter, which is about an inv_2.
# SHORT drives the resonator's two shorting switches and about 30 fF of wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.05 [all_outputs]

# Output budgets from the mean clock arrival
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max [expr {0.2 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# PD is asynchronous to CLK, so it has no input delay and no removal check. Its release is bounded to
# half a period, so every flip-flop is out of reset by the second edge, and only count bit 0 changes on the first.
set_max_delay [expr {0.5 * $period}] -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
