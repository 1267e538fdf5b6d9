* X - Y and the VRST error at the end of chosen resets, worst of them. A fragment of a .control block.
* Needs the vectors rst_v (RST at the integrator, as a share of the supply), xy_v (X - Y) and vrst_v,
* and the variables reset_ends (falling edges of RST to judge, counted from the first) and t_after
* (delay from the edge to the reading). VRST's idle value is read at the first falling edge, which
* must end a reset that follows no conversion. Leaves reset_check_valid, xy_worst and vrst_worst in mV.

let reset_check_valid = 0
let xy_worst = -1
let vrst_worst = -1
let reset_count = 0
let reset_missing = 0
let points_rst = 0
let points_xy = 0
let points_vrst = 0
let points_rst = length(rst_v)
let points_xy = length(xy_v)
let points_vrst = length(vrst_v)

if (points_rst gt 1) & (points_rst eq points_xy) & (points_rst eq points_vrst)
  let t_idle = -1
  meas tran t_idle when rst_v=0.5 fall=1
  let vrst_idle = 1e9
  if t_idle gt 0
    meas tran vrst_idle find vrst_v at=t_idle
  end
  if abs(vrst_idle) lt 1e8

    * A failed measure keeps its old value, so each edge time is cleared before it is read.
    foreach edge $reset_ends
      let t_edge = -1
      meas tran t_edge when rst_v=0.5 fall=$edge
      if t_edge gt 0
        let t_read = t_edge + $t_after
        let xy_read = 1e9
        let vrst_read = 1e9
        meas tran xy_read find xy_v at=t_read
        meas tran vrst_read find vrst_v at=t_read
        if (abs(xy_read) lt 1e8) & (abs(vrst_read) lt 1e8)
          let xy_worst = max(xy_worst, 1000*abs(xy_read))
          let vrst_worst = max(vrst_worst, 1000*abs(vrst_read - vrst_idle))
          let reset_count = reset_count + 1
        else
          let reset_missing = reset_missing + 1
        end
      else
        let reset_missing = reset_missing + 1
      end
    end

    if (reset_count gt 0) & (reset_missing eq 0)
      let reset_check_valid = 1
    else
      echo "$&reset_missing of the judged resets were not reached or not read, no reset figures"
    end
  else
    echo "RST never falls or VRST is not read there, no reset figures"
  end
else
  echo "RST, X - Y and VRST have $&points_rst, $&points_xy and $&points_vrst points, no reset figures"
end
