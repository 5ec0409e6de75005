step response of the unity-gain follower after supply start-up, vdd {vdd} V, load {cload} F
.param low={vcm-0.05} high={vcm+0.05}
VDD vdd 0 pwl(0 0 1u {vdd})
* The reference rises with the supply, as a bias generator's does; a full 10 uA into an unpowered op-amp stalls the solver.
IBIAS vdd ibias pwl(0 0 1u 10u)
VINP inp 0 pwl(0 {low} 1.8u {low} 1.801u {high} 2.4u {high} 2.401u {low})
XDUT inp out out ibias vdd 0 miller_opamp
CLOAD out 0 {cload}

.control
* Steps of 1 ns read the settling time up to twice too long, so the step is held to 0.25 ns.
tran 0.05n 3u 0 0.25n

* SETTLED LEVELS
* Each level is the output itself, averaged over the last 100 ns before the next edge.
meas tran level_low avg v(out) from=1.7u to=1.8u
meas tran level_high avg v(out) from=2.3u to=2.4u
meas tran level_end avg v(out) from=2.9u to=3u

* START-UP AND SETTLING TO 1 MV
let error_low = abs(v(out) - level_low)
let error_high = abs(v(out) - level_high)
let error_end = abs(v(out) - level_end)
meas tran settled_low when error_low=1m cross=last from=0 to=1.8u
meas tran settled_high when error_high=1m cross=last from=1.8u to=2.4u
meas tran settled_end when error_end=1m cross=last from=2.4u to=3u
let startup = settled_low*1e6
echo startup_us = $&startup
let settling = settled_high - 1.8u
if settled_end - 2.4u gt settling
  let settling = settled_end - 2.4u
end
let settling = settling*1e9
echo settling_ns = $&settling

* SLEW, 20 TO 80 PERCENT OF EACH EDGE
let span = level_high - level_low
let v20 = level_low + 0.2*span
let v80 = level_low + 0.8*span
meas tran rise20 when v(out)=$&v20 rise=1 from=1.8u to=2.4u
meas tran rise80 when v(out)=$&v80 rise=1 from=1.8u to=2.4u
meas tran fall80 when v(out)=$&v80 fall=1 from=2.4u to=3u
meas tran fall20 when v(out)=$&v20 fall=1 from=2.4u to=3u
let slew = 0.6*span/(rise80 - rise20)
if 0.6*span/(fall20 - fall80) lt slew
  let slew = 0.6*span/(fall20 - fall80)
end
let slew = slew/1e6
echo slew_v_per_us = $&slew

* STATIC ERROR, OUTPUT LESS INPUT
meas tran input_high avg v(inp) from=2.3u to=2.4u
meas tran input_end avg v(inp) from=2.9u to=3u
let static = abs(level_high - input_high)
if abs(level_end - input_end) gt static
  let static = abs(level_end - input_end)
end
let static = static*1e3
echo static_error_mv = $&static
.endc
.end
