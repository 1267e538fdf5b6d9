* Threshold search with the held code. Needs: lsb_na (nA per threshold code), t_search.
.control
alter vm0 dc=1.8
save res_done res_thr res_nconv
* run a little past the measuring time, whose last point can fall short of it
let t_run = $t_search + 20n
tran $t_step $&t_run
meas tran search_done find v(res_done) at=$t_search
meas tran threshold find v(res_thr) at=$t_search
let offset = threshold*$lsb_na
if $trim_done gt 0.5
  if search_done gt 0.5
    echo "offset_na = $&offset"
  else
    echo "threshold search did not finish, no figure"
  end
else
  echo "trim search did not finish, no figure"
end
echo "trim_code = $trim_code"
.endc
