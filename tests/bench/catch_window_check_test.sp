Known answers of the window check: largest, least, average and last value inside a window only
* A: 0.5 V, a 0.7 V peak at 100 ns and a 0.2 V dip at 300 ns inside the window from 50 to 450 ns,
* 0.9 V and 0.1 V outside it, and 0.4 V at its end
VA A 0 PWL(0 0.9 20n 0.9 30n 0.1 40n 0.5 90n 0.5 100n 0.7 110n 0.5 290n 0.5 300n 0.2 310n 0.5
+ 440n 0.5 445n 0.4 460n 0.4 470n 0.95 500n 0.95)
* B: the dip before the peak
VB B 0 PWL(0 0.9 20n 0.9 30n 0.1 40n 0.5 90n 0.5 100n 0.2 110n 0.5 290n 0.5 300n 0.7 310n 0.5
+ 440n 0.5 445n 0.4 460n 0.4 470n 0.95 500n 0.95)
* C: a straight ramp from 0 to 1 V over the window, whose average is 0.5 V
VC C 0 PWL(0 0 50n 0 450n 1 500n 1)
.control
tran 0.5n 500n
set t_from = 50n
set t_to = 450n
let sig_v = v(a)
.include bench/blocks/catch_window_check.sp
let expected = (abs(window_max - 0.7) lt 1e-6) & (abs(window_min - 0.2) lt 1e-6)
let expected = expected & (abs(window_end - 0.4) lt 1e-6)
if (window_valid gt 0.5) & expected
  echo "catch_window_check peak first: PASS"
else
  echo "catch_window_check peak first: FAIL $&window_min to $&window_max V, end $&window_end V"
end
let sig_v = v(b)
.include bench/blocks/catch_window_check.sp
let expected = (abs(window_max - 0.7) lt 1e-6) & (abs(window_min - 0.2) lt 1e-6)
if (window_valid gt 0.5) & expected
  echo "catch_window_check dip first: PASS"
else
  echo "catch_window_check dip first: FAIL $&window_min to $&window_max V"
end
let sig_v = v(c)
.include bench/blocks/catch_window_check.sp
let expected = (abs(window_avg - 0.5) lt 1e-3) & (abs(window_end - 1) lt 1e-6)
if (window_valid gt 0.5) & expected
  echo "catch_window_check ramp average: PASS"
else
  echo "catch_window_check ramp average: FAIL $&window_avg V, expected 0.5"
end

* a window past the end of the run, then a missing signal
set t_to = 600n
.include bench/blocks/catch_window_check.sp
if window_valid lt 0.5
  echo "catch_window_check window past the run refused: PASS"
else
  echo "catch_window_check window past the run refused: FAIL"
end
set t_to = 450n
unlet sig_v
.include bench/blocks/catch_window_check.sp
if window_valid lt 0.5
  echo "catch_window_check missing signal refused: PASS"
else
  echo "catch_window_check missing signal refused: FAIL"
end
.endc
.end
