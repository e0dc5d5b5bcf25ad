* agate-ladder driven lines, ${title}
* One ideal ramp feeds an agate_buf_2 before each driver, so that the driver sees a real
* cell's slew. Each line's far end is loaded by the input of agate_inv_4.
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
