# One SDF of a design, with its Liberty files from AGATE_LIBERTY, separated by colons
source [file join [file dirname [info script]] design.tcl]
agate_require {AGATE_LIBERTY AGATE_VERILOG AGATE_TOP AGATE_SDF}
agate_read_design
read_sdf $::env(AGATE_SDF)

# the cell arcs that the SDF annotated, for the caller to count
report_annotated_delay -cell -report_unannotated
