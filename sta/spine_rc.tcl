# RC-only timing of nets spine_k: drv_k drives the SPEF net and load_k/A receives it
source [file join [file dirname [info script]] design.tcl]
agate_require {AGATE_LIBERTY AGATE_VERILOG AGATE_TOP AGATE_SPEF AGATE_NETS}

# design and parasitics
agate_read_design
read_spef $::env(AGATE_SPEF)

# A DMP failure is silent otherwise, and the net then quietly gets its Elmore delay.
set_delay_calculator dmp_ceff_elmore
sta::set_debug dcalc_error 1

# AGATE_NETS holds five words a net: index, driver input pin, driver output pin, and the
# rise and fall transition at the input in ps
set_cmd_units -time ps
set nets $::env(AGATE_NETS)
if {[llength $nets] % 5 != 0} {
  error "AGATE_NETS does not hold five words a net"
}
foreach {index input output rise fall} $nets {
  set port [get_ports in_$index]
  set_input_delay 0 $port
  set_input_transition -rise $rise $port
  set_input_transition -fall $fall $port
}

# Querying an arrival before the search has run crashes sta 3.1.0, so the timing is updated first.
sta::find_timing -full_update

# one line a net and far-end edge, times in ps and the Elmore delay in s
foreach {index input output rise fall} $nets {
  set near [get_pins drv_$index/$input]
  set driver [get_pins drv_$index/$output]
  set far [get_pins load_$index/A]
  set edges [get_timing_edges -from $near -to $driver]
  if {[llength $edges] != 1} {
    error "drv_$index has [llength $edges] timing arcs from $input to $output"
  }
  set unate [get_property [lindex $edges 0] sense]
  foreach sense {rise fall} {
    if {$unate eq "positive_unate"} {
      set input_sense $sense
    } elseif {$unate eq "negative_unate"} {
      set input_sense [expr {$sense eq "rise" ? "fall" : "rise"}]
    } else {
      error "drv_$index has a $unate arc from $input to $output"
    }
    set elmore [sta::find_elmore $driver $far $sense max]
    puts [join [list agate_spine $index $sense $input_sense \
                  [get_property $near arrival_max_$input_sense] \
                  [get_property $driver arrival_max_$sense] \
                  [get_property $far arrival_max_$sense] \
                  [get_property $far slew_max_$sense] $elmore] "\t"]
  }
}
