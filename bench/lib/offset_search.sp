* Threshold search with the held code, then the column currents measured at the trip point. Needs:
* lsb_na (nA of I_P - I_N per threshold step), t_search. The stimulus keeps the threshold pair on the
* columns once it is done, and the mean I_P - I_N over the second whole period after that is the figure.
.control
alter vm0 dc=1.8
save res_done res_thr res_nconv loada v.xrig.vmp#branch v.xrig.vmn#branch
* run a little past the measuring time, whose last point can fall short of it
let t_run = $t_search + 20n
tran $t_step $&t_run
let load_v = v(loada)
let column_difference = i(v.xrig.vmp) - i(v.xrig.vmn)
meas tran search_done find v(res_done) at=$t_search
meas tran threshold find v(res_thr) at=$t_search
let command_offset = threshold*$lsb_na
.include bench/lib/trip_current.sp
if $trim_done gt 0.5
  if search_done gt 0.5
    if trip_valid gt 0.5
      echo "offset_na = $&trip_na"
      echo "command_offset_na = $&command_offset"
    else
      echo "no whole period with the threshold pair before the end of the run, no figure"
    end
  else
    echo "threshold search did not finish, no figure"
  end
else
  echo "trim search did not finish, no figure"
end
echo "trim_code = $trim_code"
.endc
