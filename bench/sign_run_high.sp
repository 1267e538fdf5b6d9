BOAS high-range sign at 3% of full scale after runs of 200 full-scale conversions of each sign, 10 MS/s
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
set t_run = 55u
* inside a reset of the mid-scale wait, the one that ends at 2.08 us
set t_idle_from = 2.06u
.endc
.include bench/lib/trim_search.sp
.include bench/lib/run_cases.sp
.end
