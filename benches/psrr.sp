supply rejection of the unity-gain follower at 1 MHz, vdd {vdd} V, load {cload} F
VDD vdd 0 dc {vdd} ac 1
IBIAS vdd ibias 10u
VINP inp 0 {vcm}
XDUT inp out out ibias vdd 0 miller_opamp
CLOAD out 0 {cload}

.control
ac lin 1 1meg 1meg
* unity gain, so the output ripple a volt of supply ripple is 1/PSRR
let psrr = -db(v(out))
echo psrr_db = $&psrr
.endc
.end
