* Largest, least, average and last value of sig_v from t_from to t_to. A fragment of a .control block.
* Needs the vector sig_v in a transient plot and the variables t_from and t_to. Leaves window_valid,
* window_max, window_min, window_avg and window_end.

let window_valid = 0
let points_sig = 0
let points_sig = length(sig_v)
let t_last = 0
let t_last = vecmax(time)

if (points_sig gt 1) & (t_last ge $t_to) & ($t_to gt $t_from)

  * A failed measure keeps its old value, so each one starts from a value no signal reaches.
  let window_max = 1e30
  let window_min = 1e30
  let window_avg = 1e30
  let window_end = 1e30
  meas tran window_max max sig_v from=$t_from to=$t_to
  meas tran window_min min sig_v from=$t_from to=$t_to
  meas tran window_avg avg sig_v from=$t_from to=$t_to
  meas tran window_end find sig_v at=$t_to
  let window_read = abs(window_max) lt 1e29
  let window_read = window_read & (abs(window_min) lt 1e29)
  let window_read = window_read & (abs(window_avg) lt 1e29) & (abs(window_end) lt 1e29)
  if window_read
    let window_valid = 1
  else
    echo "a measure over $t_from to $t_to failed, no window figures"
  end
else
  echo "$&points_sig points up to $&t_last s do not cover $t_from to $t_to, no window figures"
end
