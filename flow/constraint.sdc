# comread sequencer constraints

source /opt/signoff/sdc.tcl

current_design comread_seq

set clk_period 100.0
set port_share 0.2
set asynchronous_inputs [get_ports {rst_n int_in}]

# clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and level shifter loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# port budgets from the mean clock arrival
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {$port_share * $clk_period}] $asynchronous_inputs
set_input_delay {*}$outside -min 0.0 $asynchronous_inputs
set_output_delay {*}$outside -max [expr {$port_share * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Both inputs may change at any time. int_in lands on a two-stage
# synchroniser, and rst_n is released while the sequencer idles, where a
# register that leaves reset a cycle late changes nothing. Keep their setup
# and recovery bound and drop the hold and removal checks.
set_false_path -hold -from $asynchronous_inputs
