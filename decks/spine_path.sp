* agate-ladder timed paths, ${title}
* One ideal ramp feeds each path: agate_buf_2, the spine's driver, the fine line and agate_inv_4,
* whose output carries the path's output load.
${models}
${cells}
${lines}
.temp ${temperature}
.option reltol=${reltol} num_threads=1
Vpwr vpwr 0 ${vdd}
Vin in 0 pwl(${ramp})
${instances}
.control
set filetype=binary
tran ${step} ${stop} 0 ${maxstep}
write $$RAW ${vectors}
.endc
.end
