supply current of the unity-gain follower, vdd {vdd} V, load {cload} F
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
VINP inp 0 {vcm}
XDUT inp out out ibias vdd 0 miller_opamp
CLOAD out 0 {cload}

.control
op
* IBIAS is fed from VDD, so it is counted
let idd = -i(vdd)*1e3
echo idd_ma = $&idd
.endc
.end
