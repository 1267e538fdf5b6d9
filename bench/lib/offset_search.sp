* Threshold search with the held code, then the column currents measured at the trip point. Needs:
* lsb_na (nA of I_P - I_N per threshold step), t_search (latest end) and t_period (one conversion).
* The stimulus keeps the threshold pair on the columns once it is done, and the mean I_P - I_N over
* the second whole period after that is the figure.
.model STIM_LOGIC d_cosim(simulation="$ROOT/build/cosim/stim_offset.so" delay=0.1n irreversible=2)
.control
alter vthreshold_search dc=1.8
save res_done res_threshold res_decisions loada v.xrig.vmp#branch v.xrig.vmn#branch
* two periods and a tenth past the end of the search, beyond the measuring period
let t_after = 2.1*$t_period
set t_after = "$&t_after"
set t_end = $t_search
.include bench/lib/run_until_done.sp
let load_v = v(loada)
let column_difference = i(v.xrig.vmp) - i(v.xrig.vmn)
let search_done = v(res_done)[length(time) - 1]
let threshold = v(res_threshold)[length(time) - 1]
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
