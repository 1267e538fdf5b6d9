* VRST error after every reset but the first, and X - Y after the equal conversions that follow each run,
* for a transient of one equal conversion, a run of full-scale ones, five equal, a second run of the same
* length and five equal. A fragment of a .control block. Needs the vectors rst_v (RST as a share of the
* supply), xy_v and vrst_v, and t_after. Leaves run_check_valid, vrst_run and xy_run in mV, and
* resets_judged.

let run_check_valid = 0
let vrst_run = -1
let xy_run = -1
let resets_judged = 0
.include bench/lib/later_resets.sp
if reset_check_valid gt 0.5
  let vrst_run = vrst_worst
  let resets_judged = reset_falls - 1

  * Conversion k's reset ends at fall k + 1, so with runs of length n the equal conversions end at falls
  * n + 2 to n + 6 and 2 n + 7 to 2 n + 11, the last fall.
  let run = (reset_falls - 11)/2
  if (run ge 1) & (run eq floor(run))
    let edge = run + 2
    set reset_ends = ( $&edge )
    foreach count 1 2 3 4
      let edge = edge + 1
      set reset_ends = ( $reset_ends $&edge )
    end
    let edge = 2*run + 7
    set reset_ends = ( $reset_ends $&edge )
    foreach count 1 2 3 4
      let edge = edge + 1
      set reset_ends = ( $reset_ends $&edge )
    end
    .include bench/blocks/integrator_reset_check.sp
    if reset_check_valid gt 0.5
      let xy_run = xy_worst
      let run_check_valid = 1
    end
  else
    echo "RST falls $&reset_falls times, not two equal runs with their equal conversions, no run figures"
  end
end
