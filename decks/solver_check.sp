* agate-ladder solver check of ${name}
* The same subcircuit, source, source resistance and load that our own solver integrates,
* run with a tight reltol and a small maxstep as its reference.
${subcircuit}
Vsource in 0 pwl(${source})
Rsource in near ${resistance}
Xline near far 0 ${name}
Cload far 0 ${load}
.option reltol=${reltol} num_threads=1
.control
set filetype=binary
tran ${step} ${stop} 0 ${maxstep}
write $$RAW v(in) v(near) v(far)
.endc
.end
