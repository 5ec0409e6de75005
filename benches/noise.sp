input-referred noise of the unity-gain follower at 1 MHz, vdd {vdd} V, load {cload} F
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
VINP inp 0 dc {vcm} ac 1
XDUT inp out out ibias vdd 0 miller_opamp
CLOAD out 0 {cload}

.control
* ngspice has no noise analysis under KLU, which the sign-off options select
option sparse
noise v(out) vinp dec 10 1meg 10meg
setplot noise1
let density = inoise_spectrum[0]*1e9
echo noise_nv_rthz = $&density
.endc
.end
