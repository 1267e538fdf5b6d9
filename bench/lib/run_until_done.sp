* A transient that runs until t_after past the rise of res_done, or to t_end if res_done never rises.
* A fragment of a .control block. Needs: t_step, t_end, t_after.
stop when v(res_done) > 0.5
tran $t_step $t_end
if v(res_done)[length(time) - 1] gt 0.5
  let t_stop = time[length(time) - 1] + $t_after
  delete all
  stop when time > $&t_stop
  resume
end
delete all
