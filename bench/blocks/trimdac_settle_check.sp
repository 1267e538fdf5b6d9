* Time from a change to the last point outside a tolerance band around the final value. A fragment of a
* .control block after a transient. Needs the vector settling and the variables t_change, t_stop,
* settle_final, settle_tolerance (in the signal's unit) and case, which names the figure. Leaves
* settle_valid.

let settle_valid = 0
let settle_points = 0
let settle_points = length(settling)
let time_points = 0
let time_points = length(time)

if (settle_points gt 2) & (settle_points eq time_points)
  let t_last = time[time_points - 1]
  let before = vecmax((time le $t_change)*vector(time_points))
  let window_end = vecmax((time le $t_stop)*vector(time_points))
  let start_error = abs(settling[before] - $settle_final)
  let end_error = abs(settling[window_end] - $settle_final)

  * A run cut short, a change that never came and a signal that never arrives are all refused.
  if t_last lt $t_stop*(1 - 1e-9)
    echo "$case: the run ends at $&t_last s, before $t_stop, no settling figure"
  else
    if start_error le $settle_tolerance
      echo "$case: the signal is at its final value before the change, no settling figure"
    else
      if end_error gt $settle_tolerance
        echo "$case: the signal is still outside the band at $t_stop, no settling figure"
      else
        let inside = (time gt $t_change) & (time le $t_stop)
        let outside = abs(settling - $settle_final) gt $settle_tolerance
        let settle = max(vecmax(time*inside*outside) - $t_change, 0)
        let settle_ns = 1e9*settle
        let settle_valid = 1
        echo "settle_{$case}_ns = $&settle_ns"
      end
    end
  end
else
  echo "$case: no signal to measure ($&settle_points points against $&time_points times), no settling figure"
end
