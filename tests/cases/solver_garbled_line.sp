* A resistor line without its value.
.subckt solver_garbled near far ref
R1 near far
C1 far ref 1e-13
.ends solver_garbled
