# comread readout constraints

source /opt/signoff/sdc.tcl

current_design comread_readout

set clk_period 100.0
set port_share 0.2
set asynchronous_inputs [get_ports {rst_n int_in}]

# clock
create_clock -name clk -period $clk_period [get_ports clk]

# The scan chains are clocked by a register of the sequencer, which also
# drives the scan_clock port. Time it as a copy of clk at that register's
# output, with a rising edge in every cycle, which covers the real clock's
# edges at the slot boundaries.
set scan_register [get_fanin -to [get_ports scan_clock] -startpoints_only -flat -only_cells]
if {[llength $scan_register] != 1} {
    error "scan_clock port driven by [llength $scan_register] registers, expected 1"
}
create_generated_clock -name scan_clock -source [get_ports clk] -divide_by 1 \
    [get_pins -of_objects $scan_register -filter "name == Q"]

set_clock_uncertainty -setup 0.2 [get_clocks {clk scan_clock}]
set_clock_uncertainty -hold 0.05 [get_clocks {clk scan_clock}]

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
