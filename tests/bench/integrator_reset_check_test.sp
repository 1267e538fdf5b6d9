Known answers of the integrator reset check: worst X - Y and VRST error at chosen resets, in both orders
* RST falls at 100, 300, 500 and 700 ns; each level below holds from 20 ns before a fall to 20 ns after
VR RST 0 PWL(0 1 100n 1 100.1n 0 200n 0 200.1n 1 300n 1 300.1n 0 400n 0 400.1n 1 500n 1 500.1n 0
+ 600n 0 600.1n 1 700n 1 700.1n 0)
* VRST idle 0.45 V, then +12 mV at the second fall and -17 mV at the third
VA VA 0 PWL(0 0.45 120n 0.45 150n 0.5 280n 0.462 320n 0.462 350n 0.4 480n 0.433 520n 0.433 560n 0.45)
* the same errors in the other order
VB VB 0 PWL(0 0.45 120n 0.45 150n 0.5 280n 0.433 320n 0.433 350n 0.4 480n 0.462 520n 0.462 560n 0.45)
* X - Y of +0.05 mV at the second fall and -0.08 mV at the third
VXY XY 0 PWL(0 0 120n 0 150n 1m 280n 50u 320n 50u 350n 1m 480n -80u 520n -80u 560n 0)
.control
tran 1n 800n
let rst_v = v(rst)
let xy_v = v(xy)
let vrst_v = v(va)
set reset_ends = ( 2 3 )
set t_after = 1n
.include bench/blocks/integrator_reset_check.sp
let expected = (abs(xy_worst - 0.08) lt 1e-6) & (abs(vrst_worst - 17) lt 1e-6)
if (reset_check_valid gt 0.5) & expected
  echo "integrator_reset_check later reset worse: PASS"
else
  echo "integrator_reset_check later reset worse: FAIL X - Y $&xy_worst mV, VRST $&vrst_worst mV, expected 0.08 and 17"
end
let vrst_v = v(vb)
.include bench/blocks/integrator_reset_check.sp
let expected = (abs(xy_worst - 0.08) lt 1e-6) & (abs(vrst_worst - 17) lt 1e-6)
if (reset_check_valid gt 0.5) & expected
  echo "integrator_reset_check earlier reset worse: PASS"
else
  echo "integrator_reset_check earlier reset worse: FAIL VRST $&vrst_worst mV, expected 17"
end

* only the second reset: the errors there, and the idle value read at the first
set reset_ends = ( 2 )
.include bench/blocks/integrator_reset_check.sp
let expected = (abs(xy_worst - 0.05) lt 1e-6) & (abs(vrst_worst - 17) lt 1e-6)
let expected = expected & (abs(vrst_idle - 0.45) lt 1e-9)
if (reset_check_valid gt 0.5) & expected
  echo "integrator_reset_check one reset: PASS"
else
  echo "integrator_reset_check one reset: FAIL X - Y $&xy_worst mV, VRST $&vrst_worst mV, expected 0.05 and 17"
end

* a reset that the run does not reach, then a missing X - Y
set reset_ends = ( 2 5 )
.include bench/blocks/integrator_reset_check.sp
if reset_check_valid lt 0.5
  echo "integrator_reset_check unreached reset refused: PASS"
else
  echo "integrator_reset_check unreached reset refused: FAIL"
end
set reset_ends = ( 2 3 )
unlet xy_v
.include bench/blocks/integrator_reset_check.sp
if reset_check_valid lt 0.5
  echo "integrator_reset_check missing X - Y refused: PASS"
else
  echo "integrator_reset_check missing X - Y refused: FAIL"
end
.endc
.end
