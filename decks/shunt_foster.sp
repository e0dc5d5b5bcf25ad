* agate-ladder shunt branch of one ${length_um} um segment in Foster form, ${line}
* C_inf holds the sidewall and the oxide seen at high frequency, and each
* series R-C branch is one mode of the silicon under the oxide.
Vdrive sig 0 dc 0 ac 1
${elements}
.control
set filetype=binary
ac dec 20 50meg 40g
write $$RAW i(vdrive)
.endc
.end
