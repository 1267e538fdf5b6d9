* The trim search's transient at the supply and temperature already set, then the code it found preset and
* the search deselected. A fragment of a .control block. Needs: rsel_v (0 or 1.8), t_trim (latest end).
* Leaves: trim_done, trim_code, and the preset sources set to the code.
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
alter vtrim_search dc=0
