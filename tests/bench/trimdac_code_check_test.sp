Known answers of the trim DAC code check: LSB, smallest step, swapped sign and short sweeps
* ngspice in batch mode wants a circuit and an analysis
R1 1 0 1k
.control
op
set case = test

* ideal 10 nA transfer
let code = vector(32)
let ip = 10e-9*code*(code lt 15.5)
let in = 10e-9*(code - 16)*(code gt 15.5)
.include bench/blocks/trimdac_code_check.sp
if (code_check_valid gt 0.5) & (abs(lsb_na - 10) lt 0.01) & (abs(step_min - 1) lt 1e-3)
  echo "trimdac_code_check ideal transfer: PASS"
else
  echo "trimdac_code_check ideal transfer: FAIL expected 10 nA and 1 LSB"
end

* the 7 to 8 step short by 0.6 LSB on COLP, and by 0.3 LSB on COLN
let ip[8] = ip[8] - 6e-9
let in[24] = in[24] - 3e-9
.include bench/blocks/trimdac_code_check.sp
if (code_check_valid gt 0.5) & (abs(step_min - 0.4) lt 1e-3)
  echo "trimdac_code_check short step on COLP: PASS"
else
  echo "trimdac_code_check short step on COLP: FAIL $&step_min LSB, expected 0.4"
end

* the same two faults, COLN now the worse
let ip[8] = ip[8] + 3e-9
let in[24] = in[24] - 3e-9
.include bench/blocks/trimdac_code_check.sp
if (code_check_valid gt 0.5) & (abs(step_min - 0.4) lt 1e-3)
  echo "trimdac_code_check short step on COLN: PASS"
else
  echo "trimdac_code_check short step on COLN: FAIL $&step_min LSB, expected 0.4"
end

* sign swapped: positive codes land on COLN
let ip = 10e-9*(code - 16)*(code gt 15.5)
let in = 10e-9*code*(code lt 15.5)
.include bench/blocks/trimdac_code_check.sp
if code_check_valid lt 0.5
  echo "trimdac_code_check swapped sign refused: PASS"
else
  echo "trimdac_code_check swapped sign refused: FAIL it gave $&lsb_na nA"
end

* a sweep that stopped at code 30
let in = 10e-9*(code - 16)*(code gt 15.5)
let ip = 10e-9*code*(code lt 15.5)
let ip = ip[0,30]
let in = in[0,30]
.include bench/blocks/trimdac_code_check.sp
if code_check_valid lt 0.5
  echo "trimdac_code_check short sweep refused: PASS"
else
  echo "trimdac_code_check short sweep refused: FAIL"
end

* no COLN current at all
unlet in
.include bench/blocks/trimdac_code_check.sp
if code_check_valid lt 0.5
  echo "trimdac_code_check missing column refused: PASS"
else
  echo "trimdac_code_check missing column refused: FAIL"
end
.endc
.end
