Known answers of the latch timing fragment: the slower decision and the larger kicks, in both orders
* LATCH crosses 0.9 V at 10.1 and 60.1 ns
VL LATCH 0 PULSE(0 1.8 10n 0.2n 0.2n 20n 50n)

* First case: up in 2.0 ns, down in 2.9 ns. X - Y peaks at +4 mV and leaves +1 mV, then peaks
* at -6 mV. The common mode moves by 30 mV, then by 50 mV.
VCA CMPA 0 PWL(0 0 11.6n 0 12.6n 1.8 62.5n 1.8 63.5n 0)
VDA DXA 0 PWL(0 0 10.1n 0 11n 4m 14n 1m 60.1n 1m 61n -5m 64n 1m)
VMA CMA 0 PWL(0 0 10.1n 0 12n 30m 60.1n 30m 62n 80m)

* Second case: up in 3.4 ns, down in 1.5 ns. X - Y peaks at +7 mV, then at -3 mV and leaves
* +2 mV. The common mode falls by 70 mV, then rises by 20 mV.
VCB CMPB 0 PWL(0 0 13n 0 14n 1.8 61.1n 1.8 62.1n 0)
VDB DXB 0 PWL(0 0 10.1n 0 11n 7m 14n 0 60.1n 0 61n -3m 64n 2m)
VMB CMB 0 PWL(0 0 10.1n 0 12n -70m 60.1n -70m 62n -50m)

* garbled: CMP never rises, and CMP that rises at the edge meant to drive it low
VCC CMPC 0 0
VCD CMPD 0 PWL(0 1.8 11.6n 1.8 12.6n 0 62.5n 0 63.5n 1.8)
.control
tran 0.01n 80n
set vdd_v = 1.8
set t_up = 8n
set t_down = 58n
set t_hold = 9n
let latch_v = v(latch)

let cmp_v = v(cmpa)
let dx_v = v(dxa)
let cm_v = v(cma)
.include bench/blocks/latch_timing.sp
let time_error = abs(decision_time - 2.9n)
let kick_error = abs(kick - 6m) + abs(kick_left - 1m) + abs(kick_cm - 50m)
if timing_valid gt 0.5 & time_error lt 20p & kick_error lt 0.1m
  echo "latch_timing slower fall and larger second kicks: PASS"
else
  echo "latch_timing slower fall and larger second kicks: FAIL $&decision_time s, $&kick V, $&kick_left V, $&kick_cm V"
end

let cmp_v = v(cmpb)
let dx_v = v(dxb)
let cm_v = v(cmb)
.include bench/blocks/latch_timing.sp
let time_error = abs(decision_time - 3.4n)
let kick_error = abs(kick - 7m) + abs(kick_left - 2m) + abs(kick_cm - 70m)
if timing_valid gt 0.5 & time_error lt 20p & kick_error lt 0.1m
  echo "latch_timing slower rise and larger first kicks: PASS"
else
  echo "latch_timing slower rise and larger first kicks: FAIL $&decision_time s, $&kick V, $&kick_left V, $&kick_cm V"
end

let cmp_v = v(cmpc)
.include bench/blocks/latch_timing.sp
if timing_valid lt 0.5
  echo "latch_timing CMP that never rises refused: PASS"
else
  echo "latch_timing CMP that never rises refused: FAIL gave $&decision_time s"
end

let cmp_v = v(cmpd)
.include bench/blocks/latch_timing.sp
if timing_valid lt 0.5
  echo "latch_timing decisions of the wrong sign refused: PASS"
else
  echo "latch_timing decisions of the wrong sign refused: FAIL gave $&decision_time s"
end

let cmp_v = v(cmpa)
set t_up = 30n
.include bench/blocks/latch_timing.sp
if timing_valid lt 0.5
  echo "latch_timing missing LATCH edge refused: PASS"
else
  echo "latch_timing missing LATCH edge refused: FAIL gave $&decision_time s"
end
.endc
.end
