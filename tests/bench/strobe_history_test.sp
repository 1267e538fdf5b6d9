Known answers of the strobe history: X - Y at strobes with equal commands, worst in mV
* Strobes every 100 ns from 80 ns. Commands alternate: +1, 0, -1, 0, +1, 0 uA. X - Y at the equal strobes
* (180, 380 and 580 ns) is +0.2, -0.7 and +0.4 mV, and 5 mV at the others, which must not count. A run
* from 350 ns skips the strobe at 380 ns, whose previous conversion it has not seen.
VLATCH LATCHV 0 PULSE(0 1 80n 0.2n 0.2n 10n 100n)
VCMD CMD 0 PWL(0 1 150n 1 150.1n 0 250n 0 250.1n -1 350n -1 350.1n 0 450n 0 450.1n 1 550n 1 550.1n 0)
VXY XY 0 PWL(0 5m 150n 5m 150.1n 0.2m 250n 0.2m 250.1n 5m 350n 5m 350.1n -0.7m 450n -0.7m 450.1n 5m
+ 550n 5m 550.1n 0.4m)
.control
set t_from = 50n
tran 0.5n 650n
let latch_v = v(latchv)
let xy_v = v(xy)
let cmd_v = v(cmd)
.include bench/lib/strobe_history.sp
if abs(xy_worst - 0.7) lt 0.01 and xy_count = 3
  echo "strobe_history worst: PASS $&xy_worst mV over $&xy_count strobes"
else
  echo "strobe_history worst: FAIL $&xy_worst mV over $&xy_count strobes, expected 0.7 over 3"
end

* the same with the signs of X - Y swapped picks the same worst
alter @vxy[pwl] = [ 0 5m 150n 5m 150.1n -0.2m 250n -0.2m 250.1n 5m 350n 5m 350.1n 0.7m 450n 0.7m 450.1n 5m 550n 5m 550.1n -0.4m ]
tran 0.5n 650n
let latch_v = v(latchv)
let xy_v = v(xy)
let cmd_v = v(cmd)
.include bench/lib/strobe_history.sp
if abs(xy_worst - 0.7) lt 0.01 and xy_count = 3
  echo "strobe_history swapped: PASS $&xy_worst mV"
else
  echo "strobe_history swapped: FAIL $&xy_worst mV over $&xy_count strobes"
end

* the first strobe after t_from has no known history
set t_from = 350n
.include bench/lib/strobe_history.sp
if abs(xy_worst - 0.4) lt 0.01 and xy_count = 1
  echo "strobe_history unknown history: PASS"
else
  echo "strobe_history unknown history: FAIL $&xy_worst mV over $&xy_count strobes"
end

* no strobe after t_from counts nothing
set t_from = 700n
.include bench/lib/strobe_history.sp
if xy_count = 0
  echo "strobe_history no strobes: PASS"
else
  echo "strobe_history no strobes: FAIL $&xy_count strobes"
end
.endc
.end
