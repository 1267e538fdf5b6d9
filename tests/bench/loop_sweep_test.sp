The loop sweep reports the worst margin whichever clamp and current it comes from
.include tests/cases/loop_stub.sp
.control
set range_v = 0
set ctrl_list = ( 0.25 1 )
.endc
.include bench/lib/loop_sweep.sp
.control
let err = abs($pm_worst - 51.83)
if err lt 1
  echo "loop_sweep worst of four in both orders: PASS"
else
  echo "loop_sweep worst of four in both orders: FAIL $pm_worst deg, expected 51.8"
end
.endc
.end
