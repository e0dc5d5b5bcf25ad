* agate-ladder series branch of one ${length_um} um segment, ${line}
* Signal filaments run from sig_in to sig_out, return filaments (VSS wires and
* silicon) from 0 to sig_out, so the source sees the loop R + jwL.
${filaments}
${couplings}
Idrive 0 sig_in dc 0 ac 1
.control
set filetype=binary
ac dec 20 50meg 40g
write $$RAW v(sig_in)
.endc
.end
