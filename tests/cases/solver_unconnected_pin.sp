* The far pin is listed but no element reaches it.
.subckt solver_unconnected near far ref
R1 near mid 100.0
C1 mid ref 1e-13
.ends solver_unconnected
