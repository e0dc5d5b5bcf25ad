* A capacitor whose value is nan.
.subckt solver_nan near far ref
R1 near far 100.0
C1 far ref nan
.ends solver_nan
