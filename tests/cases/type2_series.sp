* Type-II series network of known elements: R1 + jwL1 || (R2 + jwL2)
* R1 10, L1 1n, R2 35.4, L2 3n; the branch corner sits near 1.4 GHz, mid-band
Idrive 0 sig_in dc 0 ac 1
R1 sig_in mid 10
L1 mid 0 1n
R2 mid inner 35.4
L2 inner 0 3n
.control
set filetype=binary
ac dec 20 50meg 40g
write $RAW v(sig_in)
.endc
.end
