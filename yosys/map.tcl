# Map a design onto one Liberty library
#
# Run it as yosys -q -c yosys/map.tcl, with the library's path in GUCAP_LIBRARY and the Verilog design's in
# GUCAP_DESIGN. Yosys finds the design's top module itself. The script prints its progress on standard output. A
# failure ends the run with a non-zero exit and a line on standard error that starts with map.tcl where the script
# finds the fault, or with ERROR where Yosys does.

# abc hangs where TERM is unset or dumb and TMPDIR is long, so both are set for its runs
set ::env(TERM) xterm
set ::env(TMPDIR) /tmp

proc say {text} {
  puts "map.tcl: $text"
  flush stdout
}

proc fail {text} {
  puts stderr "map.tcl: $text"
  exit 1
}

# Each cell group of a Liberty text, as a dict of cell name and the text up to the next cell
proc cell_texts {text} {
  set found [dict create]
  set starts [regexp -all -indices -inline {cell\s*\(\s*"?([A-Za-z_][^\s")]*)"?\s*\)\s*\{} $text]
  set count [expr {[llength $starts] / 2}]
  for {set at 0} {$at < $count} {incr at} {
    set name [string range $text {*}[lindex $starts [expr {2 * $at + 1}]]]
    set first [lindex $starts [expr {2 * $at}] 1]
    set last [expr {$at + 1 < $count ? [lindex $starts [expr {2 * $at + 2}] 0] : [string length $text]}]
    dict set found $name [string range $text $first $last]
  }
  return $found
}

# The sizes of the index_1 and index_2 that a group body gives
proc index_sizes {body} {
  set sizes {}
  foreach key {index_1 index_2} {
    if {[regexp "$key\\s*\\(\\s*\"(\[^\"\]*)\"" $body -> values]} {
      lappend sizes [llength [regexp -all -inline {[^\s,\\]+} $values]]
    }
  }
  return $sizes
}

# The first table of a cell text whose own index is not the size of its template's, or nothing
proc misfit_table {text templates} {
  foreach {whole kind template body} [regexp -all -inline {(\w+)\s*\(\s*(\w+)\s*\)\s*\{([^\{\}]*)\}} $text] {
    if {![dict exists $templates $template]} {
      continue
    }
    set sizes [index_sizes $body]
    set expected [dict get $templates $template]
    if {[llength $sizes] == [llength $expected] && $sizes ne $expected} {
      return "$kind with [join $sizes { by }] points against [join $expected { by }] in $template"
    }
  }
  return ""
}

# The first cell with a function that matches a pattern, or nothing
proc cell_with {cells pattern} {
  dict for {name functions} $cells {
    foreach function $functions {
      if {[regexp $pattern $function]} {
        return $name
      }
    }
  }
  return ""
}

# Each cell of the design as a list of type and name pairs, from Yosys's dump of a selection
proc cells_of {selection} {
  set found {}
  set text [yosys tee -q -s result.string dump {*}$selection]
  foreach {whole type name} [regexp -all -inline -line {^\s*cell (\S+) (\S+)$} $text] {
    lappend found [string trimleft $type "\\"] $name
  }
  return $found
}

# check the two paths
foreach variable {GUCAP_LIBRARY GUCAP_DESIGN} {
  if {![info exists ::env($variable)] || $::env($variable) eq ""} {
    fail "$variable is not set; it names the library and the design to map"
  }
}
set library $::env(GUCAP_LIBRARY)
set design $::env(GUCAP_DESIGN)
foreach {path what} [list $library library $design design] {
  if {![file isfile $path] || ![file readable $path]} {
    fail "cannot read the $what $path: no such readable file"
  }
}

# read the library, letting Yosys parse it before the scans below
say "reading $library"
yosys read_liberty -lib $library
set stream [open $library]
set text [read $stream]
close $stream
set texts [cell_texts $text]
if {[dict size $texts] == 0} {
  fail "the library $library holds no cell"
}
set cells [dict map {name body} $texts {
  lmap {whole function} [regexp -all -inline {function\s*:\s*"([^"]*)"} $body] {set function}
}]

# find an inverter and a buffer, without which abc stops on an assertion or a bare status
set inverter [cell_with $cells {^\s*(\(\s*)?!\s*(\(\s*)?[A-Za-z_]\w*\s*(\)\s*)?(\)\s*)?$|^\s*[A-Za-z_]\w*\s*'\s*$}]
set buffer [cell_with $cells {^\s*(\(\s*)?[A-Za-z_]\w*\s*(\)\s*)?$}]
foreach {found what} [list $inverter inverter $buffer buffer] {
  if {$found eq ""} {
    fail "the library $library has no $what, and abc cannot map onto a library without one"
  }
}
say "[dict size $cells] cells, with inverter $inverter and buffer $buffer"

# fit each table to its template, since abc's liberty reader stops on an assertion at any other size
regexp -indices {cell\s*\(} $text header
set templates [dict create]
foreach {whole name body} [regexp -all -inline {lu_table_template\s*\(\s*(\w+)\s*\)\s*\{([^\}]*)\}} \
    [string range $text 0 [lindex $header 0]]] {
  dict set templates $name [index_sizes $body]
}
dict for {name body} $texts {
  set misfit [misfit_table $body $templates]
  if {$misfit ne ""} {
    fail "the library $library has a table that abc cannot read: $name $misfit"
  }
}

# abc's disk cache of merged libraries is keyed by path, and it serves a library rewritten within the same second stale
yosys libcache -scl -disable

# synthesise and map
say "synthesising $design"
yosys read_verilog $design
yosys synth -flatten -auto-top
say "mapping onto $library"
yosys dfflibmap -liberty $library
yosys abc -liberty $library
yosys opt_clean

# accept library cells only
set mapped [cells_of t:*]
if {[llength $mapped] == 0} {
  fail "the mapped design holds no cell"
}
set strays [dict create]
set counts [dict create]
foreach {type name} $mapped {
  if {[dict exists $cells $type]} {
    dict incr counts $type
  } else {
    dict incr strays $type
  }
}
if {[dict size $strays] > 0} {
  set listed [lmap type [lsort [dict keys $strays]] {format "%d %s" [dict get $strays $type] $type}]
  fail "cells of the mapped design are not from the library $library: [join $listed {, }]"
}
set listed [lmap type [lsort [dict keys $counts]] {format "%d %s" [dict get $counts $type] $type}]
say "[file tail $design] maps onto [expr {[llength $mapped] / 2}] library cells: [join $listed {, }]"
