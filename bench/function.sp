BOAS whole channel at typical: both ranges, a range change, trim searches and out-of-range inputs
.include ip/boas_core.spice
.include bench/lib/column.sp
.include bench/lib/channel.sp
.include bench/lib/stim.sp
.include bench/lib/rig.sp
.include bench/lib/sources.sp
.model STIM_LOGIC d_cosim(simulation="$ROOT/build/cosim/stim_function.so" delay=0.1n irreversible=2)
.control
set t_step = 5n
set t_func = 45u
save res_done res_errors res_decisions res_sign_cases res_trim xrig.xchan.latch xrig.xchan.xcore.x xrig.xchan.xcore.y
* run a little past the measuring time, whose last point can fall short of it
let t_run = $t_func + 20n
tran $t_step $&t_run
meas tran func_done find v(res_done) at=$t_func
meas tran wrong find v(res_errors) at=$t_func
meas tran decisions find v(res_decisions) at=$t_func
meas tran cases find v(res_sign_cases) at=$t_func
meas tran trim_low find v(res_trim) at=$t_func

* X - Y at the last strobe, equal mid-scale inputs on the trimmed die, as a figure that shows each
* die's own offset
let xy_v = v(xrig.xchan.xcore.x) - v(xrig.xchan.xcore.y)
meas tran t_strobe when v(xrig.xchan.latch)=0.8 rise=last
meas tran xy_mid find xy_v at=t_strobe
let xy_mid_mv = 1000*xy_mid
if func_done gt 0.5
  echo "errors = $&wrong"
  echo "sign_cases = $&cases"
  echo "decisions = $&decisions"
  echo "trim_code_low = $&trim_low"
  echo "xy_mid_mv = $&xy_mid_mv"
else
  echo "function sequence did not finish, no figure"
end
.endc
.end
