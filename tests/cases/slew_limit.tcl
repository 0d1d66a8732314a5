# One inverter against its library's slew limits
#
# Reads the library from GUCAP_LIBRARY, prints the number of cells linked, and reports the slew check of the worst
# pin, limit and slack included.

read_liberty $::env(GUCAP_LIBRARY)
read_verilog [file join [file dirname [info script]] one_inverter.v]
link_design one_inverter
puts "linked [llength [get_cells *]] cell"

set_input_transition 100 [get_ports in]
set_load 0.5 [get_ports out]
report_check_types -max_slew -verbose -digits 2
