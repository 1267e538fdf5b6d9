* Decision time and kickback of one latch over a decision that drives CMP high and one that drives
* it low. Needs vectors latch_v, cmp_v, dx_v (X - Y) and cm_v ((X + Y)/2), and the variables vdd_v,
* t_hold (time after a LATCH edge by which CMP has settled), and t_up and t_down (times less than
* t_hold before the two LATCH edges). Leaves timing_valid, decision_time (the slower decision, s),
* kick (the largest excursion of X - Y from its value before the edge while CMP settles, V),
* kick_left (the largest change of X - Y left at t_hold, V) and kick_cm (the largest change of the
* common mode at t_hold, V). Control lines, included inside a .control block.
let timing_valid = 1
let decision_time = 0
let kick = 0
let kick_left = 0
let kick_cm = 0
let half = $vdd_v/2
let edge_from = vector(2)
let edge_from[0] = $t_up
let edge_from[1] = $t_down

let k = 0
while k < 2
  let t_from = edge_from[k]
  let t_late = t_from + $t_hold
  meas tran latch_from find latch_v at=$&t_from
  meas tran latch_late find latch_v at=$&t_late
  meas tran cmp_from find cmp_v at=$&t_from

  * the crossings below exist only once the levels around them are right
  let levels_ok = 0
  if latch_from lt half
    if latch_late gt half
      let levels_ok = 1
    end
  end
  if levels_ok lt 0.5
    echo "LATCH does not rise between $&t_from and $&t_late s"
    let timing_valid = 0
  else
    meas tran t_latch when latch_v=$&half rise=1 td=$&t_from
    let t_settled = t_latch + $t_hold
    meas tran cmp_settled find cmp_v at=$&t_settled
    meas tran dx_from find dx_v at=$&t_from
    meas tran dx_settled find dx_v at=$&t_settled
    meas tran dx_high max dx_v from=$&t_latch to=$&t_settled
    meas tran dx_low min dx_v from=$&t_latch to=$&t_settled
    if abs(dx_high - dx_from) gt kick
      let kick = abs(dx_high - dx_from)
    end
    if abs(dx_low - dx_from) gt kick
      let kick = abs(dx_low - dx_from)
    end
    let dx_left = abs(dx_settled - dx_from)
    if dx_left gt kick_left
      let kick_left = dx_left
    end
    meas tran cm_from find cm_v at=$&t_from
    meas tran cm_settled find cm_v at=$&t_settled
    if abs(cm_settled - cm_from) gt kick_cm
      let kick_cm = abs(cm_settled - cm_from)
    end

    let wanted = 0
    if k = 0
      if cmp_from lt half/2
        if cmp_settled gt 1.5*half
          let wanted = 1
          meas tran t_cmp when cmp_v=$&half rise=1 td=$&t_latch
        end
      end
    else
      if cmp_from gt 1.5*half
        if cmp_settled lt half/2
          let wanted = 1
          meas tran t_cmp when cmp_v=$&half fall=1 td=$&t_latch
        end
      end
    end
    if wanted gt 0.5
      let t_decide = t_cmp - t_latch
      if t_decide gt decision_time
        let decision_time = t_decide
      end
    else
      echo "CMP went from $&cmp_from to $&cmp_settled V over the LATCH edge at $&t_latch s, not the wanted decision"
      let timing_valid = 0
    end
  end
  let k = k + 1
end
