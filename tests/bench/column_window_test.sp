Known answers of the column window measurement, worse column in both orders
* load high 0-1, 3-4, 6-7 us; t_from 2.5 us, so the windows are 2.5-3, 4-6 and 7-10 us
VL LOAD 0 PWL(0 1 1u 1 1.001u 0 3u 0 3.001u 1 4u 1 4.001u 0 6u 0 6.001u 1 7u 1 7.001u 0 10u 0)
* A: 5 mV inside 4-6 us, a 100 mV step while load is high and another before t_from
VA A 0 PWL(0 0.8 1.5u 0.8 1.501u 0.7 1.9u 0.7 1.901u 0.8 4.5u 0.8 4.501u 0.805 5.5u 0.805 5.501u 0.8
+ 6.2u 0.8 6.201u 0.9 6.8u 0.9 6.801u 0.8 10u 0.8)
* B: 12 mV down inside 7-10 us
VB B 0 PWL(0 0.8 8u 0.8 8.001u 0.788 9u 0.788 9.001u 0.8 10u 0.8)
.control
tran 1n 10u
let load_v = v(load)
set t_from = 2.5u
let colp_v = v(a)
let coln_v = v(b)
.endc
.include bench/lib/column_window.sp
.control
let err = abs(dvcol - 12)
if err lt 0.1
  echo "column_window worse column N: PASS"
else
  echo "column_window worse column N: FAIL $&dvcol mV, expected 12"
end
let colp_v = v(b)
let coln_v = v(a)
.endc
.include bench/lib/column_window.sp
.control
let err = abs(dvcol - 12)
if err lt 0.1
  echo "column_window worse column P: PASS"
else
  echo "column_window worse column P: FAIL $&dvcol mV, expected 12"
end
let err = abs(dvn - 5)
if err lt 0.1
  echo "column_window excludes load high and before t_from: PASS"
else
  echo "column_window excludes load high and before t_from: FAIL $&dvn mV, expected 5"
end
set t_from = 11u
.endc
.include bench/lib/column_window.sp
.control
if dvcol_valid lt 0.5
  echo "column_window no window refused: PASS"
else
  echo "column_window no window refused: FAIL"
end
.endc
.end
