* Shunt network of known elements: C1 in series with C2 || G2
* C1 200f, C2 600f, G2 7.09m (1 / 141.04 ohm); the corner sits near 1.4 GHz
Vdrive sig 0 dc 0 ac 1
C1 sig mid 200f
C2 mid 0 600f
R2 mid 0 141.04
.control
set filetype=binary
ac dec 20 50meg 40g
write $RAW i(vdrive)
.endc
.end
