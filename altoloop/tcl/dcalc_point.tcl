# ----------------------------------------------------------------------------
# dcalc_point.tcl: report_dcalc at set slew and load points
# ----------------------------------------------------------------------------

# Inputs come from the environment because sta passes no script arguments.
# DCALC_POINTS is a flat list of from_pin to_pin in_port out_port slew load.

set liberty_file $::env(DCALC_LIBERTY)
set verilog_file $::env(DCALC_VERILOG)
set top_module   $::env(DCALC_TOP)
set points       $::env(DCALC_POINTS)
set digits       6
if {[info exists ::env(DCALC_DIGITS)]} {
  set digits $::env(DCALC_DIGITS)
}

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

read_liberty $liberty_file
read_verilog $verilog_file
link_design  $top_module

# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

foreach {from_pin to_pin in_port out_port slew load} $points {
  set_input_transition $slew [get_ports $in_port]
  set_load -pin_load   $load [get_ports $out_port]
}

foreach {from_pin to_pin in_port out_port slew load} $points {
  puts "dcalc_point $from_pin $to_pin"
  report_dcalc -from $from_pin -to $to_pin -digits $digits
  puts "dcalc_end"
}
