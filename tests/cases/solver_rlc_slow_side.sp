* The RLC section of solver_rlc.sp with a side branch on its own node, 1 kohm and 1 pF to ref,
* whose 1 ns time constant is slower than the section's 31.6 ps.
.subckt solver_rlc_slow near far ref
R1 near mid 10.0
L1 mid far 1e-09
C1 far ref 9.9e-13
Rside side ref 1000.0
Cside side ref 1e-12
.ends solver_rlc_slow
