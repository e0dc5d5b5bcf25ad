* One RC section with an LC tank of its own on a node that no resistor reaches, so the tank's
* mode never decays.
.subckt solver_undamped_tank near far ref
R1 near far 100.0
C1 far ref 1e-13
L2 tank ref 1e-09
C2 tank ref 1e-12
.ends solver_undamped_tank
