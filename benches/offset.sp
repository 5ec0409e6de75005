input offset of the unity-gain follower, one mismatch sample, vdd {vdd} V, load {cload} F
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
VINP inp 0 {vcm}
XDUT inp out out ibias vdd 0 miller_opamp
CLOAD out 0 {cload}

.control
op
let offset = (v(out) - v(inp))*1e3
echo offset_mv = $&offset
.endc
.end
