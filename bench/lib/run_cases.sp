* Run cases with the held code: 200 full-scale conversions of each sign, each run followed by six 3% cases,
* and the worst VRST error after every reset from the mid-scale wait on. Needs: t_run (latest end), t_idle_from
* (a time inside a reset of the mid-scale conversions that wait out the settling mask before the list).
.model STIM_LOGIC d_cosim(simulation="$ROOT/build/cosim/stim_run.so" delay=0.1n irreversible=2)
.control
alter vsign_cases dc=1.8
save res_done res_errors res_decisions res_sign_cases
save vdd xrig.xchan.rst xrig.xchan.xcore.x xrig.xchan.xcore.y xrig.xchan.xcore.vrst
* 10 ns past the last case, once the result words have settled
set t_end = $t_run
set t_after = 10n
.include bench/lib/run_until_done.sp
let run_done = v(res_done)[length(time) - 1]
let wrong = v(res_errors)[length(time) - 1]
let decisions = v(res_decisions)[length(time) - 1]
let cases = v(res_sign_cases)[length(time) - 1]

* resets, read 1 ns after RST falls
* The transient starts from the rig's initial levels, and VRST is still settling at the first falls. RST is
* therefore taken as high until t_idle_from, so the idle value comes from the fall that ends that reset,
* after VRST has settled and before the first full-scale conversion.
let rst_core = v(xrig.xchan.rst)/v(vdd)
let idle_reset = 0
meas tran idle_reset find rst_core at=$t_idle_from
let rst_v = rst_core + (time lt $t_idle_from)
* X - Y is read but not printed, because after a full-scale step it holds the first nanosecond of integration.
let xy_v = v(xrig.xchan.xcore.x) - v(xrig.xchan.xcore.y)
let vrst_v = v(xrig.xchan.xcore.vrst)
set t_after = 1n
.include bench/lib/later_resets.sp

if $trim_done gt 0.5
  if run_done gt 0.5
    echo "errors = $&wrong"
    echo "sign_cases = $&cases"
    echo "decisions = $&decisions"
    if (reset_check_valid gt 0.5) & (idle_reset gt 0.5)
      echo "vrst_reset_mv = $&vrst_worst"
      echo "reset check over $&reset_falls RST falls, all but the first judged"
    else
      echo "RST is not high at t_idle_from or a reset was not read, no VRST figure"
    end
  else
    echo "run cases did not finish, no figure"
  end
else
  echo "trim search did not finish, no figure"
end
echo "trim_code = $trim_code"
.endc
