BOAS low-range residual offset after trim, mid-scale common mode
.include ip/boas_core.spice
.include bench/lib/column.sp
.include bench/lib/channel.sp
.include bench/lib/stim.sp
.include bench/lib/rig.sp
.include bench/lib/sources.sp
.control
set t_step = 10n
set rsel_v = 0
set t_trim = 16u
set t_search = 20u
set t_period = 1u
set lsb_na = 0.5
.endc
.include bench/lib/trim_search.sp
.include bench/lib/offset_search.sp
.end
