Known answers of the trim preset conversion, signed value to sign-magnitude pins
VP4 PRE4 0 0
VP3 PRE3 0 0
VP2 PRE2 0 0
VP1 PRE1 0 0
VP0 PRE0 0 0
RP4 PRE4 0 1k
RP3 PRE3 0 1k
RP2 PRE2 0 1k
RP1 PRE1 0 1k
RP0 PRE0 0 1k
.control
set cases = ( -7 5 0 -15 15 8 -1 )
set expect = ( 7 21 16 15 31 24 1 )
let k = 0
foreach d $cases
  op
  let found = $d
.include bench/lib/trim_preset.sp
  op
  let code = 16*(v(pre4) gt 0.9) + 8*(v(pre3) gt 0.9) + 4*(v(pre2) gt 0.9) + 2*(v(pre1) gt 0.9) + (v(pre0) gt 0.9)
  set code = $&code
  let k = k + 1
  set idx = $&k
  if $code = $expect[$idx]
    echo "trim_preset $d: PASS"
  else
    echo "trim_preset $d: FAIL pins $code, expected $expect[$idx]"
  end
end
.endc
.end
