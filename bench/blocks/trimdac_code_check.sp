* LSB and smallest step of the trim DAC's signed transfer, from a sweep of the 32 codes. A fragment of a
* .control block. Needs the vectors ip and in (A into COLP and COLN, one point a code, bit 4 the sign)
* and the variable case, which names the figures. Leaves code_check_valid.

* A missing vector leaves its length at 0, so the sweep is refused.
let code_check_valid = 0
let points_p = 0
let points_n = 0
let points_p = length(ip)
let points_n = length(in)

if (points_p eq 32) & (points_n eq 32)
  let lsb = (ip[15] + in[31])/30

  * Codes +15 and -15 must each put their full scale on their own column. A swapped sign or a
  * dead column gives no LSB.
  if (ip[15] gt 0) & (in[31] gt 0)
    let steps_p = ip[1,15] - ip[0,14]
    let steps_n = in[17,31] - in[16,30]
    let step_min = min(vecmin(steps_p), vecmin(steps_n))/lsb
    let lsb_na = 1e9*lsb
    let code_check_valid = 1
    echo "lsb_{$case}_na = $&lsb_na"
    echo "step_min_{$case}_lsb = $&step_min"
  else
    echo "$case range: codes +15 and -15 do not reach their own columns, no LSB or step figure"
  end
else
  echo "$case range: the code sweep has $&points_p and $&points_n points instead of 32, no LSB or step figure"
end
