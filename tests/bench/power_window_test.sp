Known answer of the power window: 10 uA for 30% of each 1 us conversion at 1.8 V is 5.4 uW
VI ISIG 0 PULSE(0 10 0.05u 1p 1p 0.3u 1u)
VL LOAD 0 PULSE(0 1 0.05u 1p 1p 0.3u 1u)
* a supply current that grows after 12 us, outside the window
VX EXTRA 0 PWL(0 0 12.2u 0 12.21u 50)
.control
tran 5n 13u
let vdd_i = -1e-6*(v(isig) + v(extra))
let load_v = v(load)
set vdd_v = 1.8
set t_from = 1.5u
.endc
.include bench/lib/power_window.sp
.control
let err = abs(power - 5.4)
if err lt 0.05
  echo "power_window known answer: PASS"
else
  echo "power_window known answer: FAIL $&power uW, expected 5.4"
end
set t_from = 5u
.endc
.include bench/lib/power_window.sp
.control
if power_valid lt 0.5
  echo "power_window too few conversions refused: PASS"
else
  echo "power_window too few conversions refused: FAIL"
end
.endc
.end
