* Two resistors named R1, one in lower case, which SPICE takes as the same name.
.subckt solver_repeated near far ref
R1 near mid 50.0
r1 mid far 50.0
C1 far ref 1e-13
.ends solver_repeated
