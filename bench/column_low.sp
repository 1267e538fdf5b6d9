BOAS low-range column voltage over integration windows at 20 nA and 1 uA, both columns and mixed cases
.include ip/boas_core.spice
.include bench/lib/column.sp
.include bench/lib/channel.sp
.include bench/lib/stim.sp
.include bench/lib/rig.sp
.include bench/lib/sources.sp
.control
set t_col = 12u
set t_from = 3.1u
alter vm2 dc=1.8
alter vrsel dc=0
save res_done loada xrig.colp xrig.coln
tran 5n $t_col
let colp_v = v(xrig.colp)
let coln_v = v(xrig.coln)
let load_v = v(loada)
.endc
.include bench/lib/column_window.sp
.end
