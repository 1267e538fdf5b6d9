* Trip point of one latch by bisection on the deck parameter vin (X - Y, V), one transient a step.
* CMP is v(cmp), high for X - Y below the trip point. Needs the variables vdd_v, trip_low and
* trip_high (the bracket, V), trip_steps, t_step, t_stop and t_read (when CMP has settled). Leaves
* the variables trip_valid and trip (V). Control lines, included inside a .control block.
* Every transient makes a new plot, where the vectors of the last one are not seen, so the search
* keeps its state in variables.
set trip_valid = 0
set trip = 0
set low = $trip_low
set high = $trip_high

* both ends of the bracket first
alterparam vin = $low
reset
tran $t_step $t_stop
meas tran cmp_low find v(cmp) at=$t_read
let low_decides = cmp_low gt 0.75*$vdd_v
set low_decides = $&low_decides
set cmp_low = $&cmp_low
alterparam vin = $high
reset
tran $t_step $t_stop
meas tran cmp_high find v(cmp) at=$t_read
let high_decides = cmp_high lt 0.25*$vdd_v
set high_decides = $&high_decides
set cmp_high = $&cmp_high

if $low_decides = 1 & $high_decides = 1
  set step = 0
  while $step < $trip_steps
    let middle = ($low + $high)/2
    set middle = $&middle
    alterparam vin = $middle
    reset
    tran $t_step $t_stop
    meas tran cmp_middle find v(cmp) at=$t_read
    if cmp_middle gt 0.5*$vdd_v
      set low = $middle
    else
      set high = $middle
    end
    let step = $step + 1
    set step = $&step
  end
  let trip = ($low + $high)/2
  set trip = $&trip
  set trip_valid = 1
else
  echo "CMP is $cmp_low V at X - Y = $trip_low V and $cmp_high V at $trip_high V, the trip point is not inside"
end
