cascode mirror characterisation, one output at tt and 27 C
.include models.sp
.include dut.sp
.csparam pol=pol
.csparam iin=iin
.csparam ratio=ratio

* SUPPLIES
* pol is +1 for an NMOS cell, whose rail is 0 V, and -1 for a PMOS cell, whose rail is vdd
Vrail rail 0 {(1-pol)/2*vdd}
Vc vc rail {pol*vc}
Iin rail in {pol*iin}

* OUTPUTS AT V(IN)
* The outputs follow V(IN) through ideal buffers, so a sweep of vshift moves the measured drain off the matched point.
Eother other 0 in 0 1
Emid mid 0 in 0 1
Vshift out mid dc 0 ac 1
Xdut in out vc rail other dut

* KLU solves an extracted mirror's rail mesh several times faster than the default sparse solver
.options klu

.control
* MATCHED POINT
op
let iout_matched = -pol*i(vshift)
let ratio_error_pct = 100*(iout_matched/(ratio*iin) - 1)
let vin_v = abs(v(in) - v(rail))
let vout_matched_v = abs(v(out) - v(rail))
print ratio_error_pct
print vin_v
print vout_matched_v
* vectors stay in their own plot, so the sweep limits are kept as variables
let sweep_stop = -pol*vin_v
let sweep_step = -pol*10m
set sweep_stop = $&sweep_stop
set sweep_step = $&sweep_step

* SLOPE AT THE MATCHED POINT
dc vshift 4m -4m -1m
let slope = deriv(i(vshift))
meas dc slope_at_match find slope at=0
meas dc iout_at_match find i(vshift) at=0
set iout_at_match = $&iout_at_match
let rout_ohm = -1/slope_at_match
print rout_ohm

* SWEEP TO THE RAIL
* Each point of an extracted mirror with a wide rail mesh takes up to a second, so the walk to the rail
* takes 10 mV steps and meas interpolates between them.
dc vshift 0 $sweep_stop $sweep_step
let shortfall = i(vshift) - 0.99*$iout_at_match
let distance = abs(v(out) - v(rail))
* meas prints its own result, so it is given a name that is not a figure
meas dc headroom_found find distance when shortfall=0 cross=1
let headroom_v = headroom_found
print headroom_v

* AC AT THE MATCHED POINT
ac lin 1 1k 1k
let rout_ac_ohm = -1/real(i(vshift))
print rout_ac_ohm
.endc
.end
