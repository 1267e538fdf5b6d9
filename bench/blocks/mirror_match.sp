Mirror gain error at mid-scale in each range, for the spread over mismatch samples
VDD VDD 0 {vdd}
IBIAS VDD IBIAS 1u
VRANGE RANGE 0 0
VREF VREF 0 0.8
XBIAS VDD 0 IBIAS RANGE VBP VBTAIL VBPEDL VBPEDH VRST VRST VREF VGH VGL boas_bias

* D fed by clamp P's cascode, X held by the integrator, currents measured through the sources
* Mid-scale is the pedestal and half the column range: 1.5 + 0.51 uA low, 8 + 5.1 uA high.
IIN 0 D_FEED 2.01u
VDSENSE D_FEED D 0
VX X 0 0.45

XM VDD 0 D X RANGE IBIAS VBP boas_mirror

.control
op
let supply = v(vdd)
set supply = "$&supply"

* low range
let iin = i(vdsense)
let iout = -i(vx)
set case = low
.include bench/blocks/mirror_gain_check.sp

* high range
alter vrange dc = $supply
alter iin dc = 13.1u
op
let iin = i(vdsense)
let iout = -i(vx)
set case = high
.include bench/blocks/mirror_gain_check.sp
.endc
.end
