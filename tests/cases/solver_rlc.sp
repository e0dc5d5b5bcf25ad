* One RLC section for the solver tests: 10 ohm and 1 nH in series, 990 fF from far to ref.
.subckt solver_rlc near far ref
R1 near mid 10.0
L1 mid far 1e-09
C1 far ref 9.9e-13
.ends solver_rlc
