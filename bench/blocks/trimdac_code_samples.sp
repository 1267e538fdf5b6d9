* Current on each column at the end of each code's hold, from a transient that steps the code from 0 to
* 31 every code_hold seconds. A fragment of a .control block. Needs the vectors current_p and current_n
* and the variable code_hold. Leaves the vectors ip and in for trimdac_code_check.sp.

* Each sample is the last point at or before the end of its hold, which is a breakpoint of the
* code source. A run with fewer than 32 whole holds leaves a single point, which the check refuses.
let t_last = time[length(time) - 1]
let holds = floor(t_last/$code_hold + 1e-6)
let sampled_p = vector(32)*0
let sampled_n = vector(32)*0
let k = 0
repeat 32
  let t_sample = (k + 1)*$code_hold
  let index = vecmax((time le t_sample*(1 + 1e-9))*vector(length(time)))
  let sampled_p[k] = current_p[index]
  let sampled_n[k] = current_n[index]
  let k = k + 1
end

if holds ge 32
  let ip = sampled_p
  let in = sampled_n
else
  echo "the run holds $&holds codes of 32"
  let ip = 0
  let in = 0
end
