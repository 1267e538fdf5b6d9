* After a stop on res_done, 10 ns more so that the result words settle. A fragment of a .control block.
if v(res_done)[length(time) - 1] gt 0.5
  let t_settled = time[length(time) - 1] + 10n
  delete all
  stop when time > $&t_settled
  resume
end
delete all
