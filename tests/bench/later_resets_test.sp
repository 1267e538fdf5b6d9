Known answers of the later resets: worst X - Y and VRST error over every reset but the first, in both orders
* RST starts high and falls at 100, 300, 500 and 700 ns; each level below holds from 20 ns before a fall
* to 20 ns after
VR RST 0 PWL(0 1 100n 1 100.1n 0 200n 0 200.1n 1 300n 1 300.1n 0 400n 0 400.1n 1 500n 1 500.1n 0
+ 600n 0 600.1n 1 700n 1 700.1n 0)
* the same, starting low and rising at 50 ns
VRLOW RSTLOW 0 PWL(0 0 50n 0 50.1n 1 100n 1 100.1n 0 200n 0 200.1n 1 300n 1 300.1n 0 400n 0 400.1n 1
+ 500n 1 500.1n 0 600n 0 600.1n 1 700n 1 700.1n 0)
* the same with a fifth fall 0.5 ns before the end, too late to read 1 ns after it
VRLATE RSTLATE 0 PWL(0 1 100n 1 100.1n 0 200n 0 200.1n 1 300n 1 300.1n 0 400n 0 400.1n 1 500n 1 500.1n 0
+ 600n 0 600.1n 1 700n 1 700.1n 0 750n 0 750.1n 1 799.4n 1 799.5n 0)
* one reset alone
VRONE RSTONE 0 PWL(0 1 100n 1 100.1n 0)
* VRST idle 0.45 V, then +12 mV, -17 mV and +5 mV at the later falls
VA VA 0 PWL(0 0.45 120n 0.45 150n 0.5 280n 0.462 320n 0.462 350n 0.4 480n 0.433 520n 0.433 550n 0.4
+ 680n 0.455 720n 0.455 760n 0.45)
* the same errors with the two largest swapped
VB VB 0 PWL(0 0.45 120n 0.45 150n 0.5 280n 0.433 320n 0.433 350n 0.4 480n 0.462 520n 0.462 550n 0.4
+ 680n 0.455 720n 0.455 760n 0.45)
* X - Y of 5 mV at the first fall, which must not count, then +0.05, -0.08 and +0.02 mV
VXY XY 0 PWL(0 5m 120n 5m 150n 1m 280n 50u 320n 50u 350n 1m 480n -80u 520n -80u 550n 1m 680n 20u 720n 20u
+ 760n 0)
.control
tran 1n 800n
let xy_v = v(xy)
let vrst_v = v(va)
set t_after = 1n

let rst_v = v(rst)
.include bench/lib/later_resets.sp
let expected = (abs(xy_worst - 0.08) lt 1e-6) & (abs(vrst_worst - 17) lt 1e-6) & (reset_falls eq 4)
if (reset_check_valid gt 0.5) & expected
  echo "later_resets middle reset worst: PASS"
else
  echo "later_resets middle reset worst: FAIL X - Y $&xy_worst mV, VRST $&vrst_worst mV, $&reset_falls falls, expected 0.08, 17 and 4"
end

let vrst_v = v(vb)
.include bench/lib/later_resets.sp
let expected = (abs(xy_worst - 0.08) lt 1e-6) & (abs(vrst_worst - 17) lt 1e-6)
if (reset_check_valid gt 0.5) & expected
  echo "later_resets earlier reset worst: PASS"
else
  echo "later_resets earlier reset worst: FAIL X - Y $&xy_worst mV, VRST $&vrst_worst mV, expected 0.08 and 17"
end

* refused: RST low at the start, a fall too late to read, one reset alone, no VRST
let rst_v = v(rstlow)
.include bench/lib/later_resets.sp
if reset_check_valid lt 0.5
  echo "later_resets start low refused: PASS"
else
  echo "later_resets start low refused: FAIL X - Y $&xy_worst mV, VRST $&vrst_worst mV"
end
let rst_v = v(rstlate)
.include bench/lib/later_resets.sp
if reset_check_valid lt 0.5
  echo "later_resets unreached reading refused: PASS"
else
  echo "later_resets unreached reading refused: FAIL X - Y $&xy_worst mV, VRST $&vrst_worst mV"
end
let rst_v = v(rstone)
.include bench/lib/later_resets.sp
if reset_check_valid lt 0.5
  echo "later_resets one reset refused: PASS"
else
  echo "later_resets one reset refused: FAIL X - Y $&xy_worst mV, VRST $&vrst_worst mV"
end
let rst_v = v(rst)
unlet vrst_v
.include bench/lib/later_resets.sp
if reset_check_valid lt 0.5
  echo "later_resets missing VRST refused: PASS"
else
  echo "later_resets missing VRST refused: FAIL"
end
.endc
.end
