# timing repair after the clock tree

# set the port budgets against the built tree
set ::clock_tree_built 1
source $::env(COMREAD_SDC)

# buffer the outputs, now that the scan chains have their tree
buffer_ports -outputs

# Give the scan_clock port a delay cell in place of its buffer. The port
# hangs on the root of the chains' tree, which timing repair leaves alone,
# and its hold check against clk kept about 10 ps with a plain buffer.
set port_driver [get_cells -of_objects [get_pins -of_objects [get_nets scan_clock] -filter "direction == output"]]
if {[llength $port_driver] != 1 || ![string match sg13g2_buf_* [get_property $port_driver ref_name]]} {
    error "scan_clock port not driven by one port buffer"
}
replace_cell $port_driver sg13g2_dlygate4sd3_1

# repair and legalise
repair_timing_helper
detailed_placement
