# ----------------------------------------------------------------------------
# loop_path.tcl: one opened loop, both edges from pin B to the stage output
# ----------------------------------------------------------------------------
# Generated for mux2i_1, row h, by alto-loop correlate.

read_liberty liberty/tt_025C_1v80/alto_loop.lib
read_liberty liberty/tt_025C_1v80/alto_loop_stage_h.lib
read_verilog tests/cases/correlate/loop_mux2i_1.v
link_design loop_mux2i_1

set_case_analysis 1 [get_ports EN]
set_case_analysis 1 [get_ports C1]
set_case_analysis 1 [get_ports C2]
set_case_analysis 0 [get_ports LO]
set_case_analysis 1 [get_ports HI]
set_load 0.00201355 [get_ports Y]
set_input_transition -rise 0.07045 [get_ports B]
set_input_transition -fall 0.01771 [get_ports B]

report_checks -unconstrained -rise_from [get_ports B] -to [get_ports Y] -fields {slew input_pins} -digits 5
report_checks -unconstrained -fall_from [get_ports B] -to [get_ports Y] -fields {slew input_pins} -digits 5
