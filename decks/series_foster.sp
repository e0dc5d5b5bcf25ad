* agate-ladder series branch of one ${length_um} um segment in Foster form, ${line}
* R0 and L_inf in series with parallel R-L sections run from sig_in to ground,
* so the source sees the loop R + jwL.
${elements}
Idrive 0 sig_in dc 0 ac 1
.control
set filetype=binary
ac dec 20 50meg 40g
write $$RAW v(sig_in)
.endc
.end
