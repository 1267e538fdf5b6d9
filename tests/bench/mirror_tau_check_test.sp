Known answers of the mirror time constant check: slower edge in both orders, refused runs
* 1 to 1.05 at 100 ns and back at 700 ns, one pair of time constants each
VFAST_UP FAST_UP 0 EXP(1 1.05 100n 10n 700n 20n)
VSLOW_UP SLOW_UP 0 EXP(1 1.05 100n 20n 700n 10n)
VTOO_SLOW TOO_SLOW 0 EXP(1 1.05 100n 150n 700n 150n)
.control
tran 0.2n 1.3u
set case = test
set t_up = 100n
set t_down = 700n
set t_stop = 1.3u
set step_min = 0.025e-6

let ix = 1e-6*v(fast_up)
.include bench/blocks/mirror_tau_check.sp
if (tau_check_valid gt 0.5) & (abs(tau_ns - 20) lt 0.4)
  echo "mirror_tau_check slower fall: PASS"
else
  echo "mirror_tau_check slower fall: FAIL $&tau_ns ns, expected 20"
end

let ix = 1e-6*v(slow_up)
.include bench/blocks/mirror_tau_check.sp
if (tau_check_valid gt 0.5) & (abs(tau_ns - 20) lt 0.4)
  echo "mirror_tau_check slower rise: PASS"
else
  echo "mirror_tau_check slower rise: FAIL $&tau_ns ns, expected 20"
end

* a step that goes down first is not the step asked for
let ix = 1e-6*(2 - v(fast_up))
.include bench/blocks/mirror_tau_check.sp
if tau_check_valid lt 0.5
  echo "mirror_tau_check reversed step refused: PASS"
else
  echo "mirror_tau_check reversed step refused: FAIL $&tau_ns ns"
end

let ix = 1e-6*v(too_slow)
.include bench/blocks/mirror_tau_check.sp
if tau_check_valid lt 0.5
  echo "mirror_tau_check unsettled step refused: PASS"
else
  echo "mirror_tau_check unsettled step refused: FAIL $&tau_ns ns"
end

* a window past the end of the run
let ix = 1e-6*v(fast_up)
set t_stop = 1.5u
.include bench/blocks/mirror_tau_check.sp
if tau_check_valid lt 0.5
  echo "mirror_tau_check short run refused: PASS"
else
  echo "mirror_tau_check short run refused: FAIL $&tau_ns ns"
end

set t_stop = 1.3u
unlet ix
.include bench/blocks/mirror_tau_check.sp
if tau_check_valid lt 0.5
  echo "mirror_tau_check missing current refused: PASS"
else
  echo "mirror_tau_check missing current refused: FAIL"
end
.endc
.end
