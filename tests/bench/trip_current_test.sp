Known answers of the trip-point current: mean over the period after the first LOAD rise that follows res_done
* LOAD rises every 100 ns, res_done at 350 ns, so the window is 400 to 500 ns. The difference (1 V a nA)
* takes other values before and after the window, so a wrong window gives a wrong answer.
VLOAD LOADA 0 PULSE(0 1 0 0.2n 0.2n 30n 100n)
VDONE RES_DONE 0 PWL(0 0 350n 0 350.2n 1)
VDIFF DIFF 0 PWL(0 -50 399.8n -50 399.9n 12.5 500.2n 12.5 500.3n 100)
.control
set cases = ( 1 2 )
set levels = ( 12.5 -12.5 )
set others = ( -50 50 )
foreach c $cases
  alter @vdiff[pwl] = [ 0 $others[$c] 399.8n $others[$c] 399.9n $levels[$c] 500.2n $levels[$c] 500.3n 100 ]
  tran 0.5n 700n
  let load_v = v(loada)
  let column_difference = 1e-9*v(diff)
.include bench/lib/trip_current.sp
  if trip_valid gt 0.5 and abs(trip_na - $levels[$c]) lt 0.05
    echo "trip_current level $levels[$c]: PASS $&trip_na nA"
  else
    echo "trip_current level $levels[$c]: FAIL $&trip_na nA, valid $&trip_valid"
  end
  destroy all
end

* no done, and a run that ends inside the window, give no figure
alter @vdone[pwl] = [ 0 0 1u 0 ]
tran 0.5n 700n
let load_v = v(loada)
let column_difference = 1e-9*v(diff)
.include bench/lib/trip_current.sp
if trip_valid lt 0.5
  echo "trip_current without done: PASS"
else
  echo "trip_current without done: FAIL a figure $&trip_na"
end
destroy all
alter @vdone[pwl] = [ 0 0 350n 0 350.2n 1 ]
tran 0.5n 450n
let load_v = v(loada)
let column_difference = 1e-9*v(diff)
.include bench/lib/trip_current.sp
if trip_valid lt 0.5
  echo "trip_current cut short: PASS"
else
  echo "trip_current cut short: FAIL a figure $&trip_na"
end
.endc
.end
