* Sign cases with the held code: ten common-mode levels, +-3% of full scale, after full-scale
* conversions of both signs. Needs: t_sign (latest end).
.model STIM_LOGIC d_cosim(simulation="$ROOT/build/cosim/stim_sign.so" delay=0.1n irreversible=2)
.control
alter vsign_cases dc=1.8
save res_done res_errors res_decisions res_sign_cases
* 10 ns past the last case, once the result words have settled
set t_end = $t_sign
set t_after = 10n
.include bench/lib/run_until_done.sp
let sign_done = v(res_done)[length(time) - 1]
let wrong = v(res_errors)[length(time) - 1]
let decisions = v(res_decisions)[length(time) - 1]
let cases = v(res_sign_cases)[length(time) - 1]
if $trim_done gt 0.5
  if sign_done gt 0.5
    echo "errors = $&wrong"
    echo "sign_cases = $&cases"
    echo "decisions = $&decisions"
  else
    echo "sign cases did not finish, no figure"
  end
else
  echo "trim search did not finish, no figure"
end
echo "trim_code = $trim_code"
.endc
