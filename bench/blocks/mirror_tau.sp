Mirror gate time constant for a 5% step up and back down at the lowest current of each range
VDD VDD 0 {vdd}
IBIAS VDD IBIAS 1u
VRANGE RANGE 0 0
VREF VREF 0 0.8
XBIAS VDD 0 IBIAS RANGE VBP VBTAIL VBPEDL VBPEDH VRST VRST VREF VGH VGL boas_bias

* D fed by clamp P's cascode, X held by the integrator, the output measured through VX
* D carries clamp P's cascode drain and its wiring, estimated at 50 fF.
IIN 0 D_FEED 1.52u
ISTEP 0 D_FEED PULSE(0 76n 50n 0.2n 0.2n 600n 10u)
VDSENSE D_FEED D 0
CD D 0 50f
VX X 0 0.45

XM VDD 0 D X RANGE IBIAS VBP boas_mirror

* Trapezoidal integration rings in the currents of the ideal X source, so gear is used.
.option method=gear

.control
op
let supply = v(vdd)
set supply = "$&supply"
save i(vx)

* low range, 1.52 uA, held for 600 ns
tran 0.5n 1.25u
let ix = -i(vx)
set case = low
set t_up = 50n
set t_down = 650n
set t_stop = 1.25u
set step_min = 38n
.include bench/blocks/mirror_tau_check.sp

* high range, 8.2 uA, held for 60 ns
alter vrange dc = $supply
alter iin dc = 8.2u
alter @istep[pulse] = [ 0 0.41u 50n 0.2n 0.2n 60n 10u ]
tran 0.05n 170n
let ix = -i(vx)
set case = high
set t_up = 50n
set t_down = 110n
set t_stop = 170n
set step_min = 0.205u
.include bench/blocks/mirror_tau_check.sp
.endc
.end
