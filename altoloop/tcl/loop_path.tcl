# ----------------------------------------------------------------------------
# loop_path.tcl: one opened loop, both edges from pin B to the stage output
# ----------------------------------------------------------------------------
# Generated for $loop, row $row, by alto-loop correlate.

$libraries
read_verilog $netlist
link_design $top

$cases
set_load $load [get_ports Y]
set_input_transition -rise $rise_slew [get_ports B]
set_input_transition -fall $fall_slew [get_ports B]

report_checks -unconstrained -rise_from [get_ports B] -to [get_ports Y] -fields {slew input_pins} -digits $digits
report_checks -unconstrained -fall_from [get_ports B] -to [get_ports Y] -fields {slew input_pins} -digits $digits
