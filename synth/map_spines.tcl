# inputs from the environment
foreach name {AGATE_LIBERTY AGATE_SPINES AGATE_DESIGN AGATE_TOP AGATE_NETLIST} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}
set liberty $::env(AGATE_LIBERTY)
set spines $::env(AGATE_SPINES)
set here [file dirname [file normalize [info script]]]

# Yosys keeps merged SCL files in a cache under TMPDIR, and it mapped a library that was rewritten
# at the same path within a second with the old cells. The cache is off, so ABC reads the file itself.
yosys libcache -scl -disable

# The macros are read as cells only, so synthesis keeps them; ABC maps the rest onto the drivers.
yosys read_liberty -lib $liberty
yosys read_liberty -lib $spines
yosys read_verilog $::env(AGATE_DESIGN)

# ABC's default script runs scorr, which warns on every combinational network. synth's own ABC
# pass would run it too, so synth stops before ABC and our script leaves scorr out.
yosys synth -top $::env(AGATE_TOP) -noabc
yosys abc -liberty $liberty -script $here/combinational.abc

yosys opt_clean
yosys stat -liberty $liberty -liberty $spines
yosys write_json $::env(AGATE_NETLIST)
