* Node mid is reached only through capacitors, so it has no DC path to ref.
.subckt solver_floating near far ref
C1 near mid 1e-13
C2 mid far 1e-13
R1 near far 100.0
C3 far ref 1e-13
.ends solver_floating
