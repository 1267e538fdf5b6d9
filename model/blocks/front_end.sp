BOAS front end for the channel model: clamps with their pedestals and the subtracting mirror
* The columns are fed by ideal sources and X is held at the reset level, so the current into X is
* what the integrator would take: I_N - I_P*(1 + gain error) plus the front end's own offset.
.include bench/lib/front_end.sp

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
