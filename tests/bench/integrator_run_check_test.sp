Known answers of the integrator run check: runs of two, VRST after every reset, X - Y after the equal conversions
* RST starts high and falls at 30 ns and every 100 ns after, so a 1.5 us run has 15 falls: conversion 0
* equal, 1 and 2 the first run, 3 to 7 equal, 8 and 9 the second run, 10 to 14 equal. Each level below
* holds from 20 ns before a fall to 20 ns after.
VR RST 0 PULSE(1 0 30n 0.1n 0.1n 69.8n 100n)
* VRST idle 0.45 V, +17 mV at fall 3 (a run's reset) and -12 mV at fall 9
VA VA 0 PWL(0 0.45 210n 0.45 211n 0.467 250n 0.467 251n 0.45 810n 0.45 811n 0.438 850n 0.438 851n 0.45)
* the same errors in the other order
VB VB 0 PWL(0 0.45 210n 0.45 211n 0.438 250n 0.438 251n 0.45 810n 0.45 811n 0.467 850n 0.467 851n 0.45)
* X - Y of 5 mV at fall 2, the end of a run's reset, which must not count, then +0.05 mV at fall 5 and
* -0.08 mV at fall 12, both after equal conversions
VXA XA 0 PWL(0 0 110n 0 111n 5m 150n 5m 151n 0 410n 0 411n 50u 450n 50u 451n 0 1110n 0 1111n -80u 1150n -80u
+ 1151n 0)
* the same X - Y errors in the other order
VXB XB 0 PWL(0 0 110n 0 111n 5m 150n 5m 151n 0 410n 0 411n -80u 450n -80u 451n 0 1110n 0 1111n 50u 1150n 50u
+ 1151n 0)
.control
tran 1n 1.5u
let rst_v = v(rst)
let xy_v = v(xa)
let vrst_v = v(va)
set t_after = 1n
.include bench/blocks/integrator_run_check.sp
let expected = (abs(vrst_run - 17) lt 1e-6) & (abs(xy_run - 0.08) lt 1e-6) & (resets_judged eq 14)
if (run_check_valid gt 0.5) & expected
  echo "integrator_run_check later errors worst: PASS"
else
  echo "integrator_run_check later errors worst: FAIL VRST $&vrst_run mV, X - Y $&xy_run mV, $&resets_judged resets, expected 17, 0.08 and 14"
end

let xy_v = v(xb)
let vrst_v = v(vb)
.include bench/blocks/integrator_run_check.sp
let expected = (abs(vrst_run - 17) lt 1e-6) & (abs(xy_run - 0.08) lt 1e-6)
if (run_check_valid gt 0.5) & expected
  echo "integrator_run_check earlier errors worst: PASS"
else
  echo "integrator_run_check earlier errors worst: FAIL VRST $&vrst_run mV, X - Y $&xy_run mV, expected 17 and 0.08"
end

* refused: a transient with 14 falls, which holds no two runs of one length, and a missing X - Y
let points = length(time)
let cut = 0
let index = 0
while index lt points
  if time[index] lt 1.39u
    let cut = index
  end
  let index = index + 1
end
let rst_v = v(rst)[0,cut]
let xy_v = v(xa)[0,cut]
let vrst_v = v(va)[0,cut]
.include bench/blocks/integrator_run_check.sp
if run_check_valid lt 0.5
  echo "integrator_run_check fourteen falls refused: PASS"
else
  echo "integrator_run_check fourteen falls refused: FAIL VRST $&vrst_run mV, X - Y $&xy_run mV"
end
let rst_v = v(rst)
let vrst_v = v(va)
unlet xy_v
.include bench/blocks/integrator_run_check.sp
if run_check_valid lt 0.5
  echo "integrator_run_check missing X - Y refused: PASS"
else
  echo "integrator_run_check missing X - Y refused: FAIL"
end
.endc
.end
