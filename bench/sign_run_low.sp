BOAS low-range sign at 3% of full scale after runs of 200 full-scale conversions of each sign, 1 MS/s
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
set t_run = 520u
* inside a reset of the mid-scale wait, the one that ends at 1.53 us
set t_idle_from = 1.4u
.endc
.include bench/lib/trim_search.sp
.include bench/lib/run_cases.sp
.end
