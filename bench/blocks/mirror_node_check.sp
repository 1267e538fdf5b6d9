* Lowest and highest voltage of D and of the two drains under the cascodes over a sweep. A fragment of
* a .control block. Needs the vectors vd, vdrain_in and vdrain_out and the variable case, which names
* the figures. Leaves node_check_valid.

let node_check_valid = 0
let points_d = 0
let points_in = 0
let points_out = 0
let points_d = length(vd)
let points_in = length(vdrain_in)
let points_out = length(vdrain_out)

if (points_d gt 0) & (points_in eq points_d) & (points_out eq points_d)
  let d_min = vecmin(vd)
  let d_max = vecmax(vd)
  let drain_min = min(vecmin(vdrain_in), vecmin(vdrain_out))
  let drain_max = max(vecmax(vdrain_in), vecmax(vdrain_out))
  let node_check_valid = 1
  echo "d_min_{$case}_v = $&d_min"
  echo "d_max_{$case}_v = $&d_max"
  echo "drain_min_{$case}_v = $&drain_min"
  echo "drain_max_{$case}_v = $&drain_max"
else
  echo "$case: $&points_d points of D against $&points_in and $&points_out of the drains, no node figures"
end
