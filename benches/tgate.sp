* tgate: on-resistance of the reference transmission gate over VCM +- 0.75 V
* The gate is closed (PH at vdd, PHB at 0). Two sources of dv/2 in series hold
* A and B at vin + dv/2 and vin - dv/2 around the swept input vin, and the
* current that returns through them gives R_on = dv / I. The sweep runs over
* the offset from vcm, so the three figures sit at fixed sweep points.
* ron_peak_ohm is the greatest value of the whole sweep, which at ss lies
* between the middle and the high end.

.param vcm = {vdd/2}
.param dv = 1m

* switch under test, closed
X1 A B PH PHB VDD 0 tgate_ref
VDD VDD 0 {vdd}
VPH PH 0 {vdd}
VPHB PHB 0 0

* input at vcm + voffset, with dv across the switch
VOFF OFF 0 0
BIN IN 0 V = {vcm} + V(OFF)
VA A IN {dv/2}
VB IN B {dv/2}

.control
set num_threads=1
dc VOFF -0.75 0.75 0.01
let vin = v(in)
let ron = (v(a) - v(b)) / -i(va)
meas dc ron_low_ohm find ron at=-0.75
meas dc ron_mid_ohm find ron at=0
meas dc ron_high_ohm find ron at=0.75
meas dc ron_peak_ohm max ron
wrdata tgate_ron_sweep.dat vin ron
.endc
.end
