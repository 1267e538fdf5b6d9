* Average VDD power over the ten conversions that follow the first load rise after t_from.
* Needs vectors vdd_i (supply current, negative when drawn) and load_v, and the variables t_from
* and vdd_v. Leaves power_valid.
.control
let t_begin = -1
let t_end = -1
let power_valid = 0
meas tran t_begin when load_v=0.5 rise=1 td=$t_from
meas tran t_end when load_v=0.5 rise=11 td=$t_from
if t_begin gt 0
  if t_end gt t_begin
    meas tran i_avg avg vdd_i from=t_begin to=t_end
    let power = -1e6*i_avg*$vdd_v
    let power_valid = 1
    echo "power_uw = $&power"
  end
end
if power_valid lt 0.5
  echo "fewer than ten conversions after t_from, no figure"
end
.endc
