Mirror gain error, D and the drains under the cascodes over each range's currents and V(X)
VDD VDD 0 {vdd}
IBIAS VDD IBIAS 1u
VRANGE RANGE 0 0
VREF VREF 0 0.8
XBIAS VDD 0 IBIAS RANGE VBP VBTAIL VBPEDL VBPEDH VRST VRST VREF VGH VGL boas_bias

* D fed by clamp P's cascode, X held by the integrator, currents measured through the sources
IIN 0 D_FEED 1.52u
VDSENSE D_FEED D 0
VX X 0 0.45

XM VDD 0 D X RANGE IBIAS VBP boas_mirror

.control
op
let supply = v(vdd)
set supply = "$&supply"

* low range
* Each span runs from the pedestal with the lowest column current to the pedestal, the highest
* column current and the DAC's full scale.
dc iin 1.52u 2.575u 0.5275u vx 0.3 0.65 0.175
let iin = i(vdsense)
let iout = -i(vx)
let vd = v(d)
let vdrain_in = v(xm.drain_in)
let vdrain_out = v(xm.drain_out)
set case = low
.include bench/blocks/mirror_gain_check.sp
.include bench/blocks/mirror_node_check.sp

* high range
alter vrange dc = $supply
dc iin 8.2u 18.75u 5.275u vx 0.3 0.65 0.175
let iin = i(vdsense)
let iout = -i(vx)
let vd = v(d)
let vdrain_in = v(xm.drain_in)
let vdrain_out = v(xm.drain_out)
set case = high
.include bench/blocks/mirror_gain_check.sp
.include bench/blocks/mirror_node_check.sp
.endc
.end
