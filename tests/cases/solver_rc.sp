* One RC section for the solver tests: 100 ohm from near to far, 190 fF from far to ref.
.subckt solver_rc near far ref
R1 near far 100.0
C1 far ref 1.9e-13
.ends solver_rc
