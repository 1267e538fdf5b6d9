Known answers of the code sampler: an ideal staircase with slow edges, and a run cut short
* 10 nA a code on COLP up to code 15, then on COLN, each change taking 20 ns of a 100 ns hold
.param t = 100n
VP P 0 PWL(0 0 {1*t} 0 {1*t+20n} 10 {2*t} 10 {2*t+20n} 20 {3*t} 20 {3*t+20n} 30
+ {15*t} 30 {15*t+20n} 150 {16*t} 150 {16*t+20n} 0)
VN N 0 PWL(0 0 {16*t} 0 {16*t+20n} 0 {17*t} 0 {17*t+20n} 10 {18*t} 10 {18*t+20n} 20
+ {31*t} 20 {31*t+20n} 150)
.control
tran 1n 3.2u
set code_hold = 100n
set case = test
let current_p = 1e-9*v(p)
let current_n = 1e-9*v(n)
.include bench/blocks/trimdac_code_samples.sp
let expected = (abs(ip[1] - 10n) lt 1e-12) & (abs(ip[2] - 20n) lt 1e-12) & (abs(ip[15] - 150n) lt 1e-12)
let expected = expected & (abs(ip[16]) lt 1e-12) & (abs(in[15]) lt 1e-12) & (abs(in[17] - 10n) lt 1e-12)
let expected = expected & (abs(in[31] - 150n) lt 1e-12) & (length(ip) eq 32) & (length(in) eq 32)
if expected
  echo "trimdac_code_samples staircase: PASS"
else
  echo "trimdac_code_samples staircase: FAIL"
end

* the same sweep stopped in code 30
tran 1n 3.05u
let current_p = 1e-9*v(p)
let current_n = 1e-9*v(n)
.include bench/blocks/trimdac_code_samples.sp
.include bench/blocks/trimdac_code_check.sp
if code_check_valid lt 0.5
  echo "trimdac_code_samples short run refused: PASS"
else
  echo "trimdac_code_samples short run refused: FAIL"
end

* no COLN current
tran 1n 3.2u
let current_p = 1e-9*v(p)
.include bench/blocks/trimdac_code_samples.sp
.include bench/blocks/trimdac_code_check.sp
if code_check_valid lt 0.5
  echo "trimdac_code_samples missing column refused: PASS"
else
  echo "trimdac_code_samples missing column refused: FAIL"
end
.endc
.end
