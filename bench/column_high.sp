BOAS high-range column voltage over integration windows from 0.2 uA to 10 uA, and X - Y at the strobe for equal inputs
.include ip/boas_core.spice
.include bench/lib/column.sp
.include bench/lib/channel.sp
.include bench/lib/stim.sp
.include bench/lib/rig.sp
.include bench/lib/sources.sp
.model STIM_LOGIC d_cosim(simulation="$ROOT/build/cosim/stim_column.so" delay=0.1n irreversible=2)
.control
set t_col = 3.8u
set t_from = 2.4u
alter vrsel dc=1.8
save res_done loada xrig.colp xrig.coln xrig.xchan.latch xrig.xchan.xcore.x xrig.xchan.xcore.y
+ xrig.ctrlp xrig.ctrln vdd
tran 2n $t_col
let colp_v = v(xrig.colp)
let coln_v = v(xrig.coln)
let load_v = v(loada)
let latch_v = v(xrig.xchan.latch)/v(vdd)
let xy_v = v(xrig.xchan.xcore.x) - v(xrig.xchan.xcore.y)
let cmd_v = v(xrig.ctrlp) - v(xrig.ctrln)
.endc
.include bench/lib/column_window.sp
.control
.include bench/lib/strobe_history.sp
if xy_count gt 0
  echo "xy_equal_mv = $&xy_worst"
else
  echo "no strobe of equal inputs after a full-scale conversion, no X - Y figure"
end
.endc
.end
