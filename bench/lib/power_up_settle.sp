* Release and settling of a power-up transient. A fragment of a .control block.
* Needs vectors rst_n_v (RST_N, 0 to 1), ped_v and vrst_v, and the variable ramp (the ramps' end, in s).
* Leaves settle_valid and, when it is 1, release_us (RST_N's first rise after the ramp's end) and
* ped_settle_us and vrst_settle_us: from the ramp's end to the last time before the release at which the
* line was more than 1 mV from its level at the release. RST_N that does not rise after the ramp's end, or
* a missing line, leaves settle_valid at 0.
let settle_valid = 0
let t_release = -1
let points_ped = 0
let points_vrst = 0
let points_ped = length(ped_v)
let points_vrst = length(vrst_v)
meas tran t_release when rst_n_v=0.5 rise=1
if t_release le $ramp
  echo "RST_N does not rise after the ramp's end, no release or settling figures"
else
  if (points_ped lt 2) | (points_vrst lt 2)
    echo "a settling line is missing, no release or settling figures"
  else
    set t_rel = $&t_release
    meas tran ped_release find ped_v at=$t_rel
    meas tran vrst_release find vrst_v at=$t_rel
    let ped_away = (abs(ped_v - ped_release) gt 1e-3) * (time lt t_release)
    let vrst_away = (abs(vrst_v - vrst_release) gt 1e-3) * (time lt t_release)
    let release_us = 1e6*(t_release - $ramp)
    let ped_settle_us = 1e6*(vecmax(ped_away*time) - $ramp)
    let vrst_settle_us = 1e6*(vecmax(vrst_away*time) - $ramp)
    let settle_valid = 1
  end
end
