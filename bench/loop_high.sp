BOAS high-range clamp loop phase margin with the column load, 0.2 uA to 10 uA
.include bench/lib/column.sp
.include bench/lib/loop_fixture.sp
.control
set loop_curves
set range_v = 1.8
set ctrl_list = ( 0.2 5.1 10 )
.endc
.include bench/lib/loop_sweep.sp
.end
