# Gated path through the when arcs that its ties select
#
# Reads from the environment: GUCAP_LIBRARY, GUCAP_NETLIST and GUCAP_DESIGN, the library, the path's netlist and its
# module; GUCAP_SLEW and GUCAP_LOAD, the input transition in ps and the output load in fF; GUCAP_STAGES, an instance
# and pin pair for each stage; GUCAP_TIES, the instance, pin, port and level of each side input of the stages and of
# the load cells on their nets; GUCAP_FALSE_ARCS, an instance, pin and when triple for each stage's arc that the ties
# make false; GUCAP_LOADS, a port and fF pair for each load cell's output.

read_liberty $::env(GUCAP_LIBRARY)
read_verilog $::env(GUCAP_NETLIST)
link_design $::env(GUCAP_DESIGN)
set_input_transition $::env(GUCAP_SLEW) [get_ports in]
set_load $::env(GUCAP_LOAD) [get_ports out]
foreach {port load} $::env(GUCAP_LOADS) {
  set_load $load [get_ports $port]
}

# tie the side inputs
# OpenSTA would keep each arc with no when beside the when arcs; at 0 it drops those.
set sta_cond_default_arcs_enabled 0
foreach {instance pin port level} $::env(GUCAP_TIES) {
  set_case_analysis $level [get_ports $port]
}

# disable the tied pins' arcs
# Case analysis marks them disabled, yet OpenSTA still carries their slew to Y.
foreach {instance pin port level} $::env(GUCAP_TIES) {
  set_disable_timing -from $pin -to Y [get_cells $instance]
}

# disable the false when arcs
# These carry their slew too. OpenSTA prints a when with parentheses of its own, so both sides drop them.
proc bare {condition} {
  return [string map {" " "" "(" "" ")" ""} $condition]
}
foreach {instance pin condition} $::env(GUCAP_FALSE_ARCS) {
  set found 0
  foreach edge [get_timing_edges -from $instance/$pin -to $instance/Y] {
    if {[bare [$edge cond]] eq [bare $condition]} {
      set_disable_timing $edge
      incr found
    }
  }
  if {$found != 1} {
    error "$instance/$pin has $found arcs when $condition, not one"
  }
}

# list each stage's arcs
foreach {instance pin} $::env(GUCAP_STAGES) {
  puts "stage $instance $pin"
  report_edges -from $instance/$pin -to $instance/Y
}

# report both input edges
report_checks -rise_from in -to out -fields {capacitance slew input_pins} -digits 4 -unconstrained
report_checks -fall_from in -to out -fields {capacitance slew input_pins} -digits 4 -unconstrained
