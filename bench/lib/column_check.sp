* Mean current of each column over each window against its command, in LSB, worst of all. A fragment
* of a .control block. Needs the probes vprobep and vproben and the lists starts, ends, cmd_p, cmd_n (uA)
* and lsbs (nA).

* A failed measure keeps its old value, so each mean starts at 1 A, which no column carries. A window
* past the end of the run measures 0 A without failing, so it is refused here.
let worst = 0
let all_measured = 1
let t_last = time[length(time) - 1]
let k = 0
foreach start $starts
  let k = k + 1
  set idx = $&k
  let mean_p = 1
  let mean_n = 1
  meas tran mean_p avg i(vprobep) from=$start to=$ends[$idx]
  meas tran mean_n avg i(vproben) from=$start to=$ends[$idx]
  if abs(mean_p) ge 0.5
    let all_measured = 0
  end
  if $ends[$idx] gt t_last
    let all_measured = 0
  end
  if abs(mean_n) ge 0.5
    let all_measured = 0
  end
  let error_p = (1e9*mean_p - 1e3*$cmd_p[$idx])/$lsbs[$idx]
  let error_n = (1e9*mean_n - 1e3*$cmd_n[$idx])/$lsbs[$idx]
  echo "window $idx: P $&mean_p A for $cmd_p[$idx] uA, N $&mean_n A for $cmd_n[$idx] uA, errors $&error_p and $&error_n LSB"
  let worst = max(worst, max(abs(error_p), abs(error_n)))
end

if all_measured gt 0.5
  echo "column_error_lsb = $&worst"
else
  echo "a column current was not measured, no figure"
end
