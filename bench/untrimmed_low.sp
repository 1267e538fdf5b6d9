BOAS low-range offset with the trim code at zero, mid-scale common mode, 27 C and 1.8 V
.include ip/boas_core.spice
.include bench/lib/column.sp
.include bench/lib/channel.sp
.include bench/lib/stim.sp
.include bench/lib/rig.sp
.include bench/lib/sources.sp
.control
set t_step = 10n
set t_search = 20u
set t_period = 1u
set lsb_na = 0.5
alter vrsel dc=0
let found = 0
.include bench/lib/trim_preset.sp
set trim_done = 1
set trim_code = 0
.endc
.include bench/lib/offset_search.sp
.end
