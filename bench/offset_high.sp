BOAS high-range residual offset after trim, mid-scale common mode
.include ip/boas_core.spice
.include bench/lib/column.sp
.include bench/lib/channel.sp
.include bench/lib/stim.sp
.include bench/lib/rig.sp
.include bench/lib/sources.sp
.control
set t_step = 2n
set rsel_v = 1.8
set t_trim = 5u
set t_search = 6u
set t_period = 100n
set lsb_na = 5
.endc
.include bench/lib/trim_search.sp
.include bench/lib/offset_search.sp
.end
