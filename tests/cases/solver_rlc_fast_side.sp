* The RLC section of solver_rlc.sp with a side branch on its own node, 1 kohm and 1 fF to ref,
* whose 1 ps time constant is faster than the section's 31.6 ps.
.subckt solver_rlc_fast near far ref
Rside side ref 1000.0
Cside side ref 1e-15
R1 near mid 10.0
L1 mid far 1e-09
C1 far ref 9.9e-13
.ends solver_rlc_fast
