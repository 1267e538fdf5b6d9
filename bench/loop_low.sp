BOAS low-range clamp loop phase margin with the column load, 20 nA to 1 uA
.include bench/lib/column.sp
.include bench/lib/loop_fixture.sp
.control
set loop_curves
set range_v = 0
set ctrl_list = ( 0.02 0.51 1 )
.endc
.include bench/lib/loop_sweep.sp
.end
