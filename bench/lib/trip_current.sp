* Mean of column_difference over the whole period that starts at the first LOAD rise after res_done
* rises, in nA. The threshold pair was applied one period earlier, at the edge that raised res_done. A
* fragment of a .control block. Needs vectors column_difference and load_v and the node res_done.
* Leaves trip_na and trip_valid.
let trip_valid = 0
let trip_na = 0
let t_done = -1
let t_begin = -1
let t_end = -1
meas tran t_done when v(res_done)=0.5 rise=1
if t_done gt 0
  set t_done_text = $&t_done
  meas tran t_begin when load_v=0.5 rise=1 td=$t_done_text
  meas tran t_end when load_v=0.5 rise=2 td=$t_done_text
  if t_begin gt t_done
    if t_end gt t_begin
      set t_begin_text = $&t_begin
      set t_end_text = $&t_end
      meas tran trip_mean avg column_difference from=$t_begin_text to=$t_end_text
      let trip_na = 1e9*trip_mean
      let trip_valid = 1
    end
  end
end
