BOAS front end for the channel model: clamps with their pedestals and the subtracting mirror
* The columns are fed by ideal sources and X is held at the reset level, so the current into X is
* what the integrator would take: I_N - I_P*(1 + gain error) plus the front end's own offset.
VDD VDD 0 {vdd}
IBIAS VDD IBIAS 1u
VRANGE RANGE 0 0
VREFS VREFS 0 0.8
RVREF VREFS VREF 500
XBIAS VDD 0 IBIAS RANGE VBP VBTAIL VBPEDL VBPEDH VRST VREF VGH VGL boas_bias

* column currents
IP VDD COLP 510n
IN VDD COLN 510n
XCLP VDD 0 COLP COLP D VREF VBTAIL VBPEDL VBPEDH boas_clamp
XCLN VDD 0 COLN COLN X VREF VBTAIL VBPEDL VBPEDH boas_clamp
XMIR VDD 0 D X RANGE IBIAS VBP boas_mirror

* X at the integrator's reset level, the current into it measured
VX X 0 0.45

.control
op
let supply = v(vdd)
set supply = "$&supply"

* low range, mid-scale column currents, then I_P up by a tenth of full scale
alter in dc=510n
alter ip dc=510n
op
let into_x = 1e9*i(vx)
echo "low_mid_na = $&into_x"
alter ip dc=610n
op
let into_x = 1e9*i(vx)
echo "low_step_na = $&into_x"

* high range
alter vrange dc=$supply
alter in dc=5.1u
alter ip dc=5.1u
op
let into_x = 1e9*i(vx)
echo "high_mid_na = $&into_x"
alter ip dc=6.1u
op
let into_x = 1e9*i(vx)
echo "high_step_na = $&into_x"
.endc
.end
