BOAS low-range sign at 3% of full scale over the common-mode range, 1 MS/s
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
set t_sign = 110u
.endc
.include bench/lib/trim_search.sp
.include bench/lib/sign_cases.sp
.end
