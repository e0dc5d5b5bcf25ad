* agate-ladder shunt branch of one ${length_um} um segment, ${line}
* Oxide capacitors join the signal to the silicon surface nodes, the sidewall
* capacitor joins it to the returns, and each silicon branch is R parallel C.
Vdrive sig 0 dc 0 ac 1
Csidewall sig 0 ${sidewall}
${oxide}
${silicon}
.control
set filetype=binary
ac dec 20 50meg 40g
write $$RAW i(vdrive)
.endc
.end
