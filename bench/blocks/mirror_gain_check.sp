* Mirror gain error in %, the signed value of largest magnitude over a sweep. A fragment of a .control
* block. Needs the vectors iin (A into D) and iout (A drawn from X) and the variable case, which names
* the figure. Leaves gain_check_valid.

let gain_check_valid = 0
let points_in = 0
let points_out = 0
let points_in = length(iin)
let points_out = length(iout)

if (points_in gt 0) & (points_in eq points_out)

  * Both currents flow one way only, so a probe read with the wrong sign is refused.
  if (vecmin(iin) gt 0) & (vecmin(iout) gt 0)
    let gain_error = 100*(iout/iin - 1)
    let error_high = vecmax(gain_error)
    let error_low = vecmin(gain_error)
    let error_worst = error_high
    if abs(error_low) gt abs(error_high)
      let error_worst = error_low
    end
    let gain_check_valid = 1
    echo "gain_error_{$case}_pct = $&error_worst"
  else
    echo "$case: a mirror current is zero or flows the wrong way, no gain error figure"
  end
else
  echo "$case: $&points_in input and $&points_out output points, no gain error figure"
end
