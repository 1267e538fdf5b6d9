* Least tail V_DS - V_DSAT so far, in V. A fragment of a .control block, read once for each clamp and
* sweep. Needs the vectors tail_vds and tail_vdsat, and tail_worst and tail_refused, which the deck
* sets to 1e9 and 0 before the first reading.

let points_ds = 0
let points_sat = 0
let points_ds = length(tail_vds)
let points_sat = length(tail_vdsat)

if (points_ds gt 0) & (points_ds eq points_sat)

  * V_DSAT is positive in every region, so a probe that read nothing or another parameter is refused.
  if vecmin(tail_vdsat) gt 0
    let tail_least = vecmin(tail_vds - tail_vdsat)
    if tail_least lt tail_worst
      let tail_worst = tail_least
    end
  else
    let tail_refused = tail_refused + 1
    echo "a tail V_DSAT is not positive, no headroom figure"
  end
else
  let tail_refused = tail_refused + 1
  echo "$&points_ds V_DS and $&points_sat V_DSAT points, no headroom figure"
end
