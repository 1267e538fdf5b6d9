* Sign cases with the held code: ten common-mode levels, +-3% of full scale, after full-scale
* conversions of both signs. Needs: t_sign.
.control
alter vm1 dc=1.8
save res_done res_err res_nconv res_cases
* run a little past the measuring time, whose last point can fall short of it
let t_run = $t_sign + 20n
tran $t_step $&t_run
meas tran sign_done find v(res_done) at=$t_sign
meas tran wrong find v(res_err) at=$t_sign
meas tran decisions find v(res_nconv) at=$t_sign
meas tran cases find v(res_cases) at=$t_sign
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
