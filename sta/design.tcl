# Shared steps of the timing scripts: the environment they need, and the Liberty files and netlist

proc agate_require {names} {
  foreach name $names {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
      error "$name is not set"
    }
  }
}

proc agate_read_design {} {
  foreach path [split $::env(AGATE_LIBERTY) ":"] {
    if {![file isfile $path]} {
      error "$path is not a file"
    }
    read_liberty $path
  }
  read_verilog $::env(AGATE_VERILOG)
  link_design $::env(AGATE_TOP)
}
