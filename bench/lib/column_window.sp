* Column voltage change over the integration windows (load low) after t_from, worse column.
* Needs vectors colp_v, coln_v, load_v in the current plot and the variable t_from.
.control
let in_window = (load_v lt 0.5) * (time gt $t_from)
let p_hi = vecmax(colp_v*in_window - 10*(1 - in_window))
let p_lo = vecmin(colp_v*in_window + 10*(1 - in_window))
let n_hi = vecmax(coln_v*in_window - 10*(1 - in_window))
let n_lo = vecmin(coln_v*in_window + 10*(1 - in_window))
let dvp = 1000*(p_hi - p_lo)
let dvn = 1000*(n_hi - n_lo)
let dvcol = max(dvp, dvn)
let windows = vecmax(in_window)
let dvcol_valid = windows gt 0.5
if windows gt 0.5
  echo "dvcol_mv = $&dvcol"
  echo "dvcolp_mv = $&dvp"
  echo "dvcoln_mv = $&dvn"
else
  echo "no integration window after t_from, no figure"
end
.endc
