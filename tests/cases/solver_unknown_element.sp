* A coupling element, which the solver does not take.
.subckt solver_unknown near far ref
L1 near mid 1e-09
L2 mid far 1e-09
K1 L1 L2 0.3
C1 far ref 1e-13
.ends solver_unknown
