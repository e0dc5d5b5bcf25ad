* agate-ladder characterisation of ${cell} at corner ${corner}, ${title}
* Each grid point is one transient run: the input ramps up, settles, and ramps down, while the
* other inputs hold the level that lets it through. Each leakage state is one operating point.
${models}
${cell_include}
.temp ${temperature}
.option reltol=${reltol} trtol=${trtol} num_threads=1
Vpwr vpwr 0 ${vdd}
Vpb vpb 0 ${vdd}
Vgnd vgnd 0 0
Vnb vnb 0 0
${sources}
Xcell ${ports} ${cell}
Cload ${output} 0 1e-15
.control
set filetype=binary
${runs}
write $$RAW i(vpwr) i(vpb)
.endc
.end
