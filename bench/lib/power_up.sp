* Power-up from 0 V: VDD, VCOL, VREF and IBIAS rise together in t_ramp with no initial condition, and the
* stimulus holds RST_N low for the power-up time. First the trim search at 27 C and 1.8 V, then, at the row's
* supply and temperature with that code held, the power-up cases judged from the first valid decision.
* Needs: rsel_v (0 or 1.8), t_trim and t_cases (latest ends). Prints errors, sign_cases, decisions, the
* release and settling figures of bench/lib/power_up_settle.sp for the low pedestal line and VRST, and
* trim_code.
.model STIM_LOGIC d_cosim(simulation="$ROOT/build/cosim/stim_power_up.so" delay=0.1n irreversible=2)
.control
* the row's temperature, from an operating point at the ramps' start, and its supply, from VDD's ramp
op
let row_temp = v(tsense)
let ramp_points = @vdd[pwl]
let ramp = ramp_points[2]
let row_vdd = ramp_points[3]
set row_temp = $&row_temp
set row_vdd = $&row_vdd
set ramp = $&ramp

* trim search
option temp=27
alter @vdd[pwl] = [ 0 0 $ramp 1.8 ]
alter @vcol[pwl] = [ 0 0 $ramp 1.8 ]
.include bench/lib/trim_search_run.sp

* power-up cases at the row's conditions
alter vsign_cases dc=1.8
option temp=$row_temp
alter @vdd[pwl] = [ 0 0 $ramp $row_vdd ]
alter @vcol[pwl] = [ 0 0 $ramp $row_vdd ]
save res_done res_errors res_decisions res_sign_cases xrig.rst_na xrig.xchan.xcore.vbpedl xrig.xchan.xcore.vrst
set t_end = $t_cases
.include bench/lib/run_until_done.sp
let cases_done = v(res_done)[length(time) - 1]
let wrong = v(res_errors)[length(time) - 1]
let decisions = v(res_decisions)[length(time) - 1]
let cases = v(res_sign_cases)[length(time) - 1]
let rst_n_v = v(xrig.rst_na)
let ped_v = v(xrig.xchan.xcore.vbpedl)
let vrst_v = v(xrig.xchan.xcore.vrst)
.include bench/lib/power_up_settle.sp

if $trim_done gt 0.5
  if cases_done gt 0.5
    echo "errors = $&wrong"
    echo "sign_cases = $&cases"
    echo "decisions = $&decisions"
    if settle_valid gt 0.5
      echo "release_us = $&release_us"
      echo "pedestal_settle_us = $&ped_settle_us"
      echo "vrst_settle_us = $&vrst_settle_us"
    end
  else
    echo "power-up cases did not finish, no figure"
  end
else
  echo "trim search did not finish, no figure"
end
echo "trim_code = $trim_code"
.endc
