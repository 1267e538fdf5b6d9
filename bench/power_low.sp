BOAS low-range power without the column currents, ten conversions at mid-scale, 1 MS/s
.include ip/boas_core.spice
.include bench/lib/column.sp
.include bench/lib/channel.sp
.include bench/lib/stim.sp
.include bench/lib/rig.sp
.include bench/lib/sources.sp
.model STIM_LOGIC d_cosim(simulation="$ROOT/build/cosim/stim_power.so" delay=0.1n irreversible=2)
.control
set t_from = 3.1u
alter vrsel dc=0
save res_done loada vdd vdd#branch
tran 5n 15.5u
let vdd_i = i(vdd)
let load_v = v(loada)
let vdd_now = v(vdd)
let vdd_first = vdd_now[0]
set vdd_v = $&vdd_first
.endc
.include bench/lib/power_window.sp
.end
