# Liberty files from AGATE_LIBERTY, separated by colons
if {![info exists ::env(AGATE_LIBERTY)] || [string trim $::env(AGATE_LIBERTY)] eq ""} {
  error "AGATE_LIBERTY names no Liberty file"
}

foreach path [split $::env(AGATE_LIBERTY) ":"] {
  if {![file isfile $path]} {
    error "$path is not a file"
  }
  read_liberty $path
}

# one line a library for the caller to match against its files
foreach library [get_libs *] {
  set name [get_name $library]
  set count [llength [get_lib_cells -quiet $name/*]]
  puts "agate_library\t$name\t$count\t[get_property $library filename]"
}
