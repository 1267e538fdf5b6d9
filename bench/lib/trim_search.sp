* Trim search at 27 C and 1.8 V, then back to the row's supply and temperature with the code held.
* Needs: rsel_v (0 or 1.8), t_trim (latest end). Leaves: trim_code, and the preset sources set to it.
.control
op
let row_temp = v(tsense)
let row_vdd = v(vdd)
set row_temp = $&row_temp
set row_vdd = $&row_vdd

* search
option temp=27
alter vdd dc=1.8
alter vcol dc=1.8
alter vrsel dc=$rsel_v
alter vtrim_search dc=1.8
save res_done res_trim res_decisions
* 10 ns past the end of the search, once the result words have settled
set t_end = $t_trim
set t_after = 10n
.include bench/lib/run_until_done.sp
let trim_done = v(res_done)[length(time) - 1]
let trim_code = v(res_trim)[length(time) - 1]
let found = floor(trim_code + 0.5)
set trim_done = $&trim_done
set trim_code = $&found

.include bench/lib/trim_preset.sp

* row conditions
alter vtrim_search dc=0
option temp=$row_temp
alter vdd dc=$row_vdd
alter vcol dc=$row_vdd
.endc
