# One SDF of a design, with its Liberty files from AGATE_LIBERTY, separated by colons
foreach name {AGATE_LIBERTY AGATE_VERILOG AGATE_TOP AGATE_SDF} {
  if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
    error "$name is not set"
  }
}
foreach path [split $::env(AGATE_LIBERTY) ":"] {
  if {![file isfile $path]} {
    error "$path is not a file"
  }
  read_liberty $path
}
read_verilog $::env(AGATE_VERILOG)
link_design $::env(AGATE_TOP)
read_sdf $::env(AGATE_SDF)

# the cell arcs that the SDF annotated, for the caller to count
report_annotated_delay -cell -report_unannotated
