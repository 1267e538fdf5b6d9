Known answers of the settling check: an exponential, a late glitch, and runs that must be refused
* 0 to 1 from 1 us with a 100 ns time constant, so 1% is reached 460.5 ns after the change
VEXP RISE 0 EXP(0 1 1u 100n 10u 1u)
* 20 ns, 0.05 high, from 2 us
VGLITCH GLITCH 0 PULSE(0 0.05 2u 1n 1n 20n 10u)
BSUM WITH_GLITCH 0 V = v(rise) + v(glitch)
.control
tran 1n 4u
set case = test
set t_change = 1u
set t_stop = 4u
set settle_final = 1
set settle_tolerance = 0.01

let settling = v(rise)
.include bench/blocks/trimdac_settle_check.sp
if (settle_valid gt 0.5) & (abs(settle_ns - 460.5) lt 2)
  echo "trimdac_settle_check exponential: PASS"
else
  echo "trimdac_settle_check exponential: FAIL $&settle_ns ns, expected 460.5"
end

* the glitch ends 1.022 us after the change and is the last excursion
let settling = v(with_glitch)
.include bench/blocks/trimdac_settle_check.sp
if (settle_valid gt 0.5) & (abs(settle_ns - 1022) lt 2)
  echo "trimdac_settle_check late glitch: PASS"
else
  echo "trimdac_settle_check late glitch: FAIL $&settle_ns ns, expected 1022"
end

* a falling signal settles the same way
let settling = 2 - v(rise)
set settle_final = 1
.include bench/blocks/trimdac_settle_check.sp
if (settle_valid gt 0.5) & (abs(settle_ns - 460.5) lt 2)
  echo "trimdac_settle_check falling: PASS"
else
  echo "trimdac_settle_check falling: FAIL $&settle_ns ns, expected 460.5"
end

* a final value that the signal never reaches
let settling = v(rise)
set settle_final = 1.1
.include bench/blocks/trimdac_settle_check.sp
if settle_valid lt 0.5
  echo "trimdac_settle_check unsettled refused: PASS"
else
  echo "trimdac_settle_check unsettled refused: FAIL $&settle_ns ns"
end

* no change: the final value is the starting one
set settle_final = 0
set t_change = 0.5u
set t_stop = 0.9u
.include bench/blocks/trimdac_settle_check.sp
if settle_valid lt 0.5
  echo "trimdac_settle_check no change refused: PASS"
else
  echo "trimdac_settle_check no change refused: FAIL $&settle_ns ns"
end

* a window past the end of the run
set settle_final = 1
set t_change = 1u
set t_stop = 5u
.include bench/blocks/trimdac_settle_check.sp
if settle_valid lt 0.5
  echo "trimdac_settle_check short run refused: PASS"
else
  echo "trimdac_settle_check short run refused: FAIL $&settle_ns ns"
end

* no signal
set t_stop = 4u
unlet settling
.include bench/blocks/trimdac_settle_check.sp
if settle_valid lt 0.5
  echo "trimdac_settle_check missing signal refused: PASS"
else
  echo "trimdac_settle_check missing signal refused: FAIL"
end
.endc
.end
