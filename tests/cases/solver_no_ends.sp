* A subcircuit cut off before its .ends line.
.subckt solver_cut near far ref
R1 near far 100.0
C1 far ref 1e-13
