* X - Y at each strobe after t_from whose two commands are equal and follow a conversion with unequal
* commands, worst in mV, with the sign of that conversion. A fragment of a .control block. Needs vectors latch_v (LATCH over VDD), xy_v
* (X - Y) and cmd_v (I_P - I_N command), and the variable t_from. Leaves xy_worst and xy_count.
let xy_worst = 0
let xy_count = 0
let previous = 0
let strobe = 0
let more = 1
while more gt 0.5
  let strobe = strobe + 1
  set strobe_text = $&strobe
  let t_strobe = -1
  meas tran t_strobe when latch_v=0.1 rise=$strobe_text td=$t_from
  if t_strobe gt 0
    set t_text = $&t_strobe
    meas tran xy_now find xy_v at=$t_text
    meas tran cmd_now find cmd_v at=$t_text
    if abs(cmd_now) lt 1e-3 and abs(previous) gt 1e-3
      if previous gt 0
        set history = positive
      else
        set history = negative
      end
      let xy_mv = 1000*xy_now
      echo "strobe at $t_text s, equal inputs after a $history difference: X - Y $&xy_mv mV"
      let xy_worst = max(xy_worst, abs(xy_mv))
      let xy_count = xy_count + 1
    end
    let previous = cmd_now
  else
    let more = 0
  end
  if strobe gt 40
    let more = 0
  end
end
