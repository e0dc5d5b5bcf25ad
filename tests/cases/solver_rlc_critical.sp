* The RLC section of solver_rlc.sp critically damped: with the 10 ohm source, R1 brings the loop to
* 2 sqrt(L1 / C) = 63.2456 ohm for the 1 nH and the 990 fF plus the 10 fF load.
.subckt solver_rlc_critical near far ref
R1 near mid 53.24555320336759
L1 mid far 1e-09
C1 far ref 9.9e-13
.ends solver_rlc_critical
