# Two ci cells in series, timed with case analysis
#
# Reads the library from GUCAP_LIBRARY, the input slew and output load from GUCAP_SLEW and GUCAP_LOAD, and a
# Tcl list of instance, pin and when triples from GUCAP_FALSE_ARCS: the arcs that the tied side inputs make false.

read_liberty $::env(GUCAP_LIBRARY)
read_verilog [file join [file dirname [info script]] two_stage.v]
link_design two_stage

# time the when arcs that the ties select
set sta_cond_default_arcs_enabled 0
set_case_analysis 1 side_first
set_case_analysis 1 side_second

# disable the arcs from the tied pins, which case analysis disables and whose slew OpenSTA still carries to Y
set_disable_timing -from B -to Y [get_cells {first second}]

# disable each false when arc, which would still carry its slew
foreach {instance pin condition} $::env(GUCAP_FALSE_ARCS) {
  set found 0
  foreach edge [get_timing_edges -from $instance/$pin -to $instance/Y] {
    if {[string map {" " ""} [$edge cond]] eq [string map {" " ""} $condition]} {
      set_disable_timing $edge
      incr found
    }
  }
  if {$found != 1} {
    error "$instance/$pin has $found arcs when $condition, not one"
  }
}

# report both input edges
set_input_transition $::env(GUCAP_SLEW) [get_ports in]
set_load $::env(GUCAP_LOAD) [get_ports out]
report_checks -rise_from in -to out -fields {capacitance slew input_pins} -digits 4 -unconstrained
report_checks -fall_from in -to out -fields {capacitance slew input_pins} -digits 4 -unconstrained
