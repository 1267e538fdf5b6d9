BOAS low-range 3% decisions after power-up from 0 V, RST_N released 20 us after the supplies are up, 1 MS/s
.include ip/boas_core.spice
.include bench/lib/column.sp
.include bench/lib/channel.sp
.include bench/lib/stim.sp
.include bench/lib/rig_power_up.sp
.include bench/lib/sources_power_up.sp
.control
set t_step = 10n
set rsel_v = 0
set t_trim = 40u
set t_cases = 55u
.endc
.include bench/lib/power_up.sp
.end
