BOAS high-range sign at 3% of full scale over the common-mode range, 10 MS/s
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
set t_sign = 14u
.endc
.include bench/lib/trim_search.sp
.include bench/lib/sign_cases.sp
.end
