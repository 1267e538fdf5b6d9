* Time constant of a current step up and back down, the slower of the two, from the time to 63.2% of
* each step. A fragment of a .control block after a transient. Needs the vector ix and the variables
* t_up, t_down, t_stop, step_min (the least step that counts as seen, in A) and case, which names the
* figure. Leaves tau_check_valid.

let tau_check_valid = 0
let tau_points = 0
let tau_points = length(ix)

if tau_points gt 2
  let hold = $t_down - $t_up
  let settled = hold/6
  let t_last = time[length(time) - 1]

  * A failed measure keeps its old value, so each level starts at 1 A, which the mirror never carries.
  let level_before = 1
  let level_up = 1
  let level_after = 1
  let from = $t_up - settled
  meas tran level_before avg ix from=$&from to=$t_up
  let from = $t_down - settled
  meas tran level_up avg ix from=$&from to=$t_down
  let from = $t_stop - settled
  meas tran level_after avg ix from=$&from to=$t_stop
  let levels_found = (abs(level_before) lt 0.5) & (abs(level_up) lt 0.5) & (abs(level_after) lt 0.5)
  let steps_seen = ((level_up - level_before) gt $step_min) & ((level_up - level_after) gt $step_min)

  if levels_found & steps_seen & (t_last ge $t_stop*(1 - 1e-9))
    let t_rise = -1
    let t_fall = -1
    let threshold = level_before + 0.632*(level_up - level_before)
    meas tran t_rise when ix=$&threshold rise=1 td=$t_up
    let threshold = level_up - 0.632*(level_up - level_after)
    meas tran t_fall when ix=$&threshold fall=1 td=$t_down
    let tau_up = t_rise - $t_up
    let tau_down = t_fall - $t_down
    let tau = max(tau_up, tau_down)

    * A time constant above a sixth of the hold leaves the step unsettled where its level is taken.
    if (tau_up gt 0) & (tau_down gt 0) & (tau lt settled)
      let tau_ns = 1e9*tau
      let tau_check_valid = 1
      echo "tau_{$case}_ns = $&tau_ns"
    else
      echo "$case: the step does not settle within its hold, no time constant figure"
    end
  else
    echo "$case: no step up and back down was seen in the run, no time constant figure"
  end
else
  echo "$case: no current to measure, no time constant figure"
end
