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
.include bench/lib/trim_search_run.sp

* row conditions
option temp=$row_temp
alter vdd dc=$row_vdd
alter vcol dc=$row_vdd
.endc
