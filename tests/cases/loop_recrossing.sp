indirect compensation loop gain re-crossing
.param gm1=1.2m gmc=0.9m gm6=8m
.param cc=0.6p c1=0.15p cl=1p cs=20f
.param fm=318meg gmp=1m
.param r1=1meg r2=20k

.subckt amp inp inn out
* INPUT PAIR
g1 d1 s inn s {gm1}
g2 d2 s inp s {gm1}
rt s 0 1g
* NATIVE CASCODES
gc1 m d1 0 d1 {gmc}
gc2 x1 d2 0 d2 {gmc}
cd1 d1 0 {cs}
cd2 d2 0 {cs}
* PMOS CASCODE MIRROR
rm m 0 {1/gmp}
cm m 0 {gmp/(6.2831853*fm)}
gmr x1 0 m 0 {gmp}
* FIRST STAGE OUTPUT
r1 x1 0 {r1}
c1 x1 0 {c1}
* SECOND STAGE
g6 out 0 x1 0 {gm6}
r2 out 0 {r2}
cl out 0 {cl}
* compensation to cascode source
cc out d2 {cc}
.ends

* OPEN LOOP
* inn is a bare gate, so the break is exact
* loop gain is -v(olout)
vlg inn 0 dc 0 ac 1
xol 0 inn olout amp

* CLOSED FOLLOWER
.option noinit
vstep inp 0 dc 0 pulse(0 1m 1n 10p 10p 1 2)
xcl inp fbout fbout amp

.control
set num_threads=1
ac dec 200 1k 10g
let lg = -v(olout)
let mg = mag(lg)
let pm = 180 + cph(lg)*180/pi
meas ac fc1 when mg=1 cross=1
meas ac pm1 find pm when mg=1 cross=1
echo crossing 1 at $&fc1 Hz margin $&pm1 deg
let pmmin = pm1
let k = 2
while k < 20
* sentinel: meas fails past last crossing
  let pmk = 1e9
  meas ac pmk find pm when mg=1 cross=$&k
  if pmk > 1e8
    break
  end
  meas ac fck when mg=1 cross=$&k
  echo crossing $&k at $&fck Hz margin $&pmk deg
  if pmk < pmmin
    let pmmin = pmk
  end
  let k = k + 1
end
let nc = k - 1
echo unity crossings: $&nc
echo first crossing margin: $&pm1 deg
echo least margin: $&pmmin deg

tran 5p 300n 0 5p
let e = v(fbout) - 1m
meas tran env1 max e from=200n to=210n
meas tran env2 max e from=290n to=300n
meas tran tr1 when e=0 rise=100
meas tran tr2 when e=0 rise=200
let fosc = 100/(tr2 - tr1)
echo ringing at $&fosc Hz
echo envelope 200-210 ns: $&env1 V  290-300 ns: $&env2 V
.endc
.end
