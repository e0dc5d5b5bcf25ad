* A resistor whose value is negative.
.subckt solver_negative near far ref
R1 near far -100.0
C1 far ref 1e-13
.ends solver_negative
