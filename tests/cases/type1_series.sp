* Type-I series network of known elements: jwL1 + R1 || (R2 + jwL2)
* R1 20, L1 0.4n, R2 50, L2 7.9n; the branch corner sits near 1.4 GHz, mid-band
Idrive 0 sig_in dc 0 ac 1
L1 sig_in mid 0.4n
R1 mid 0 20
R2 mid inner 50
L2 inner 0 7.9n
.control
set filetype=binary
ac dec 20 50meg 40g
write $RAW v(sig_in)
.endc
.end
