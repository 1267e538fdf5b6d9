* VRST error and X - Y after every reset of the transient but the first, worst of them, by the integrator
* reset check. A fragment of a .control block. Needs the check's vectors rst_v, xy_v and vrst_v and its
* t_after. Leaves the check's results and reset_falls, the number of RST falls in the transient.

* The check reads VRST's idle value at the first fall, which must end a reset that follows no conversion.
* With RST high at the start, the first fall ends the reset held from there, so a transient that starts
* with RST low gives no figures.
let reset_check_valid = 0
let reset_falls = 0
let points_rst = 0
let points_rst = length(rst_v)
if points_rst gt 2
  let rst_high = rst_v gt 0.5
  let rst_fell = rst_high[0,points_rst-2] * (1 - rst_high[1,points_rst-1])
  let reset_falls = floor(mean(rst_fell)*(points_rst - 1) + 0.5)
  let starts_high = rst_high[0]
  if starts_high lt 0.5
    echo "RST starts low, so its first fall may follow a conversion, no reset figures"
  else
    if reset_falls gt 1

      * falls 2 to the last
      set reset_ends = ( )
      let fall = 2
      while fall le reset_falls
        set reset_ends = ( $reset_ends $&fall )
        let fall = fall + 1
      end
      .include bench/blocks/integrator_reset_check.sp
    else
      echo "RST falls $&reset_falls times, no reset after the first to judge"
    end
  end
else
  echo "RST has $&points_rst points, no reset figures"
end
