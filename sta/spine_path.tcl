# Paths in_k to out_k of a spine_top netlist: with the spine macros, with an SDF, or with the drivers and a SPEF
source [file join [file dirname [info script]] design.tcl]
agate_require {AGATE_LIBERTY AGATE_VERILOG AGATE_TOP AGATE_PATHS AGATE_INPUT_SLEW AGATE_OUTPUT_LOAD}

# design
agate_read_design

# at most one of SPEF and SDF
if {[info exists ::env(AGATE_SPEF)] && [info exists ::env(AGATE_SDF)]} {
  error "AGATE_SPEF and AGATE_SDF are both set"
}
if {[info exists ::env(AGATE_SPEF)]} {
  read_spef $::env(AGATE_SPEF)
  # A DMP failure is silent otherwise, and the net then quietly gets its Elmore delay.
  set_delay_calculator dmp_ceff_elmore
  sta::set_debug dcalc_error 1
}
if {[info exists ::env(AGATE_SDF)]} {
  read_sdf $::env(AGATE_SDF)
}

# ports, in ns and pF
set paths $::env(AGATE_PATHS)
foreach index $paths {
  set input [get_ports in_$index]
  set_input_delay 0 $input
  set_input_transition $::env(AGATE_INPUT_SLEW) $input
  set_load $::env(AGATE_OUTPUT_LOAD) [get_ports out_$index]
}

# Querying an arrival before the search has run crashes sta 3.1.0, so the timing is updated first.
sta::find_timing -full_update

# one line a path and output edge, in ns
foreach index $paths {
  set first [get_pins pre_$index/A]
  set last [get_pins load_$index/Y]
  foreach sense {rise fall} {
    puts [join [list agate_path $index $sense \
                  [get_property $first arrival_max_rise] [get_property $first arrival_max_fall] \
                  [get_property $last arrival_max_$sense] [get_property $last slew_max_$sense]] "\t"]
  }
}

# every table lookup of every cell arc, for the caller to hold to the tables' axes
foreach cell [get_cells *] {
  foreach from [get_pins -of_objects $cell -filter "direction == input"] {
    foreach to [get_pins -of_objects $cell -filter "direction == output"] {
      puts [join [list agate_arc [get_full_name $from] [get_full_name $to]] "\t"]
      report_dcalc -from $from -to $to -digits 6
    }
  }
}
puts "agate_end"
