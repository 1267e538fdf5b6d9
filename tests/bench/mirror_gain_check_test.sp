Known answers of the mirror gain and node checks: signed worst error, extremes, refused inputs
* ngspice in batch mode wants a circuit and an analysis
R1 1 0 1k
.control
op
set case = test

* errors of +0.3% and -0.5%, then +0.5% and -0.3%
compose iin values 1.5e-6 2e-6 2.5e-6
compose factor values 1.003 1 0.995
let iout = iin*factor
.include bench/blocks/mirror_gain_check.sp
if (gain_check_valid gt 0.5) & (abs(error_worst + 0.5) lt 1e-6)
  echo "mirror_gain_check negative worst: PASS"
else
  echo "mirror_gain_check negative worst: FAIL $&error_worst %, expected -0.5"
end
compose factor values 0.997 1 1.005
let iout = iin*factor
.include bench/blocks/mirror_gain_check.sp
if (gain_check_valid gt 0.5) & (abs(error_worst - 0.5) lt 1e-6)
  echo "mirror_gain_check positive worst: PASS"
else
  echo "mirror_gain_check positive worst: FAIL $&error_worst %, expected 0.5"
end

* an output of twice the input is 100%
let iout = 2*iin
.include bench/blocks/mirror_gain_check.sp
if (gain_check_valid gt 0.5) & (abs(error_worst - 100) lt 1e-6)
  echo "mirror_gain_check double output: PASS"
else
  echo "mirror_gain_check double output: FAIL $&error_worst %, expected 100"
end

* an output probe read with the wrong sign
let iout = -iin
.include bench/blocks/mirror_gain_check.sp
if gain_check_valid lt 0.5
  echo "mirror_gain_check reversed probe refused: PASS"
else
  echo "mirror_gain_check reversed probe refused: FAIL $&error_worst %"
end

* sweeps of unequal length, then no output at all
compose iout values 1.5e-6 2e-6
.include bench/blocks/mirror_gain_check.sp
if gain_check_valid lt 0.5
  echo "mirror_gain_check unequal sweeps refused: PASS"
else
  echo "mirror_gain_check unequal sweeps refused: FAIL"
end
unlet iout
.include bench/blocks/mirror_gain_check.sp
if gain_check_valid lt 0.5
  echo "mirror_gain_check missing output refused: PASS"
else
  echo "mirror_gain_check missing output refused: FAIL"
end

* node extremes, the lower drain first on one side, then on the other
compose vd values 0.45 0.38 0.52
compose vdrain_in values 0.12 0.11 0.15
compose vdrain_out values 0.13 0.12 0.14
.include bench/blocks/mirror_node_check.sp
let expected = (abs(d_min - 0.38) lt 1e-9) & (abs(d_max - 0.52) lt 1e-9)
let expected = expected & (abs(drain_min - 0.11) lt 1e-9) & (abs(drain_max - 0.15) lt 1e-9)
if (node_check_valid gt 0.5) & expected
  echo "mirror_node_check input side extremes: PASS"
else
  echo "mirror_node_check input side extremes: FAIL $&drain_min to $&drain_max V"
end
compose vdrain_in values 0.13 0.12 0.14
compose vdrain_out values 0.12 0.11 0.15
.include bench/blocks/mirror_node_check.sp
let expected = (abs(drain_min - 0.11) lt 1e-9) & (abs(drain_max - 0.15) lt 1e-9)
if (node_check_valid gt 0.5) & expected
  echo "mirror_node_check output side extremes: PASS"
else
  echo "mirror_node_check output side extremes: FAIL $&drain_min to $&drain_max V"
end
unlet vdrain_out
.include bench/blocks/mirror_node_check.sp
if node_check_valid lt 0.5
  echo "mirror_node_check missing drain refused: PASS"
else
  echo "mirror_node_check missing drain refused: FAIL"
end
.endc
.end
