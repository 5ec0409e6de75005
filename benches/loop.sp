loop gain of the unity-gain follower by a Tian probe, vdd {vdd} V, load {cload} F
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
VINP inp 0 {vcm}
XDUT inp inn out ibias vdd 0 miller_opamp
CLOAD out 0 {cload}

* TIAN PROBE
* The probe sits in the feedback wire, VPROBE with its positive side on INN and IPROBE injecting into INN.
VPROBE inn out dc 0 ac 1
IPROBE 0 inn dc 0 ac 0

.control
* VOLTAGE INJECTION, THEN CURRENT INJECTION
ac dec 100 1 10g
let v1 = v(inn)
let i1 = i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 100 1 10g
let v2 = v(inn)
let i2 = i(vprobe)
let lg = -1/(1 - 1/(2*(ac1.i1*v2 - ac1.v1*i2) + ac1.v1 + i2))

* MAGNITUDE AND UNWRAPPED PHASE
let mg = mag(lg)
let ph = cph(lg)*180/pi
let fr = real(frequency)
let n = length(mg)
let gain = db(mg[0])
echo dc_gain_db = $&gain

* EVERY UNITY CROSSING
* The margin is the least over all crossings, since a loop can rise above unity again after the first.
let crossings = 0
let ugf = 0
let margin = 1e9
let k = 1
while k < n
  if (mg[k-1] ge 1) ne (mg[k] ge 1)
    let y0 = db(mg[k-1])
    let y1 = db(mg[k])
    let part = y0/(y0 - y1)
    let fc = exp(ln(fr[k-1]) + part*(ln(fr[k]) - ln(fr[k-1])))
    let pm = 180 + ph[k-1] + part*(ph[k] - ph[k-1])
    let crossings = crossings + 1
    echo unity crossing $&crossings at $&fc Hz with $&pm degrees
    if crossings eq 1
      let ugf = fc
    end
    if pm lt margin
      let margin = pm
    end
  end
  let k = k + 1
end
if crossings gt 0
  let ugf = ugf/1e6
  echo ugf_mhz = $&ugf
  echo phase_margin_deg = $&margin
else
  echo no unity crossing between 1 Hz and 10 GHz
end

* DEVICE TABLE, READ BY THE POST SCRIPT FOR RZ GM6
op
show m : gm gds
.endc
.end
