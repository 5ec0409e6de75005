overload recovery of the unity-gain follower, vdd {vdd} V, load {cload} F
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
* INPUT OUT OF RANGE, BELOW THEN ABOVE, BACK TO VCM EACH TIME
VINP inp 0 pwl(0 {vcm} 1u {vcm} 1.001u 0.3 2u 0.3 2.001u {vcm} 3u {vcm} 3.001u {vdd} 4u {vdd} 4.001u {vcm} 5u {vcm})
XDUT inp out out ibias vdd 0 miller_opamp
CLOAD out 0 {cload}

.control
tran 0.1n 5u 0 0.2n

* RECOVERY TO 1 MV OF THE LEVEL BEFORE OVERLOAD
meas tran level avg v(out) from=0.8u to=1u
let error = abs(v(out) - level)
meas tran back_low when error=1m cross=last from=2u to=3u
meas tran back_high when error=1m cross=last from=4u to=5u
let low = (back_low - 2u)*1e9
let high = (back_high - 4u)*1e9
echo recovery_low_ns = $&low
echo recovery_high_ns = $&high
.endc
.end
