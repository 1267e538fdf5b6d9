Known answers of the clamp tail headroom check: least margin over readings in both orders, refused inputs
* ngspice in batch mode wants a circuit and an analysis
R1 1 0 1k
.control
op

* margins of 230, 130 and 72 mV, then a second clamp whose least is 40 mV
let tail_worst = 1e9
let tail_refused = 0
compose tail_vds values 0.30 0.20 0.14
compose tail_vdsat values 0.07 0.07 0.068
.include bench/blocks/clamp_tail_check.sp
let err = abs(tail_worst - 0.072)
if (tail_refused eq 0) & (err lt 1e-9)
  echo "clamp_tail_check one clamp: PASS"
else
  echo "clamp_tail_check one clamp: FAIL $&tail_worst V, expected 0.072"
end
compose tail_vds values 0.11 0.25
compose tail_vdsat values 0.07 0.05
.include bench/blocks/clamp_tail_check.sp
let err = abs(tail_worst - 0.04)
if (tail_refused eq 0) & (err lt 1e-9)
  echo "clamp_tail_check worse second clamp: PASS"
else
  echo "clamp_tail_check worse second clamp: FAIL $&tail_worst V, expected 0.04"
end

* the same two clamps read the other way round
let tail_worst = 1e9
.include bench/blocks/clamp_tail_check.sp
compose tail_vds values 0.30 0.20 0.14
compose tail_vdsat values 0.07 0.07 0.068
.include bench/blocks/clamp_tail_check.sp
let err = abs(tail_worst - 0.04)
if (tail_refused eq 0) & (err lt 1e-9)
  echo "clamp_tail_check worse first clamp: PASS"
else
  echo "clamp_tail_check worse first clamp: FAIL $&tail_worst V, expected 0.04"
end

* a triode tail gives a negative margin, not its magnitude
let tail_worst = 1e9
compose tail_vds values 0.33 0.40
compose tail_vdsat values 0.44 0.44
.include bench/blocks/clamp_tail_check.sp
let err = abs(tail_worst + 0.11)
if (tail_refused eq 0) & (err lt 1e-9)
  echo "clamp_tail_check triode tail negative: PASS"
else
  echo "clamp_tail_check triode tail negative: FAIL $&tail_worst V, expected -0.11"
end

* a V_DSAT of zero, sweeps of unequal length, then no V_DSAT at all
let tail_worst = 1e9
compose tail_vds values 0.30 0.20
compose tail_vdsat values 0.07 0
.include bench/blocks/clamp_tail_check.sp
if (tail_refused eq 1) & (tail_worst gt 1e8)
  echo "clamp_tail_check zero V_DSAT refused: PASS"
else
  echo "clamp_tail_check zero V_DSAT refused: FAIL"
end
compose tail_vdsat values 0.07
.include bench/blocks/clamp_tail_check.sp
if tail_refused eq 2
  echo "clamp_tail_check unequal sweeps refused: PASS"
else
  echo "clamp_tail_check unequal sweeps refused: FAIL"
end
unlet tail_vdsat
.include bench/blocks/clamp_tail_check.sp
if tail_refused eq 3
  echo "clamp_tail_check missing V_DSAT refused: PASS"
else
  echo "clamp_tail_check missing V_DSAT refused: FAIL"
end
.endc
.end
