* agate-ladder two-port AC of ${name}
* Port 2 is open in the first copy, giving A and C, and shorted in the second,
* giving B and D, with port 1 driven by 1 V in both.
${subcircuit}
Xopen near_open far_open 0 ${name}
Vopen near_open 0 dc 0 ac 1
Xshort near_short far_short 0 ${name}
Vshort near_short 0 dc 0 ac 1
Vload far_short 0 dc 0
.control
set filetype=binary
ac dec 20 50meg 40g
write $$RAW v(far_open) i(vopen) i(vshort) i(vload)
.endc
.end
