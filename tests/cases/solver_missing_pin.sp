* The ref pin is missing from the .subckt line.
.subckt solver_missing near far
R1 near far 100.0
C1 far 0 1e-13
.ends solver_missing
