* A value with a SPICE unit suffix, which the ladder writer never writes.
.subckt solver_suffix near far ref
R1 near far 1k
C1 far ref 1e-13
.ends solver_suffix
