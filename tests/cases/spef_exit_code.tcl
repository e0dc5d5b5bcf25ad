# prints a clean result line for net 0 and then exits with 3
puts "agate_spine\t0\trise\trise\t0.0\t10.0\t20.0\t5.0\t1e-11"
exit 3
