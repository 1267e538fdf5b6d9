BOAS mirror block test
* Run from the project root: ngspice -b tests/blocks/mirror.sp
* This deck runs at tt, 1.8 V, 27 C. It first runs copies of itself at ss (1.62 V, 0 C) and
* ff (1.98 V, 70 C), made by sed from the marked lines, so their lines print first.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ip/boas_mirror.spice

* supplies, the block's own VDD apart from the bias references
VDD VDD 0 1.8
VDDREF VDDREF 0 1.8

* shared bias as boas_bias makes it
IBN 0 VBN 1u
XBN VBN VBN 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
IBP VBP 0 1u
XBP VBP VBP VDDREF VDDREF sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* range pin through the sequencer's series resistor
VRANGE RANGE_DRIVE RANGE_STEP 0
VRANGE_STEP RANGE_STEP 0 PULSE(0 0 1 0.2n 0.2n 1 2)
RRANGE RANGE_DRIVE RANGE 1k

* D is fed by clamp P's cascode drain, estimated at 50 fF with its wiring
IIN 0 D_FEED 1.52u
ISTEP 0 D_FEED PULSE(0 0 1 1n 1n 1 2)
VDSENSE D_FEED D 0
CD D 0 50f
VX X 0 0.45

XM VDD 0 D X RANGE VBN VBP boas_mirror

* Trapezoidal integration rings in the currents of the ideal X source, so gear is used.
.option method=gear

.control
set num_threads=1

* corner marks (rewritten by sed for the ss and ff copies)
set corner = tt
set supply = 1.8
set celsius = 27
set parent = 1

* The shell line must avoid quotes and redirections, which the control language eats.
* Each copy ends with a completion check, so a copy that stops early is seen as one.
if $parent eq 1
  shell sed -e /sky130.lib.spice/s/tt/ss/ -e /^set.corner/s/tt/ss/ -e /^set.supply/s/1.8/1.62/ -e /^set.celsius/s/27/0/ -e /^set.parent/s/1/0/ tests/blocks/mirror.sp | ngspice -b | grep -e :.PASS -e :.FAIL -e .=. || echo mirror_corner_ss: FAIL the ss copy printed no results
  shell sed -e /sky130.lib.spice/s/tt/ff/ -e /^set.corner/s/tt/ff/ -e /^set.supply/s/1.8/1.98/ -e /^set.celsius/s/27/70/ -e /^set.parent/s/1/0/ tests/blocks/mirror.sp | ngspice -b | grep -e :.PASS -e :.FAIL -e .=. || echo mirror_corner_ff: FAIL the ff copy printed no results
end

option temp = $celsius
alter VDD dc = $supply
alter VDDREF dc = $supply

* Each check prints NAME: PASS or NAME: FAIL and the figure, and a missing or failed
* measurement prints FAIL.
set gain_limit = 0.5
set d_min_limit = 0.35
set d_max_limit = 0.6
set avt = 3.356e-3

* gain error over the current span and V(X), both ranges
foreach range 0 1
  if $range eq 0
    set name = low
    set span = ( 1.52e-6 3.1e-6 0.395e-6 )
    set i_lowest = 1.52e-6
    set area = 168
  else
    set name = high
    set span = ( 8.2e-6 18.6e-6 2.6e-6 )
    set i_lowest = 8.2e-6
    set area = 66
  end
  let range_v = $range*$supply
  alter VRANGE dc = $&range_v
  dc IIN $span VX 0.3 0.66 0.175
  echo
  let error = (-i(VX)/i(VDSENSE) - 1)*100
  let worst = vecmax(abs(error))
  let d_low = vecmin(v(D))
  let d_high = vecmax(v(D))
  let drain_low = vecmin(v(XM.DRAIN_IN))
  let drain_high = vecmax(v(XM.DRAIN_OUT))
  let other = vecmin(v(XM.DRAIN_OUT))
  if other lt drain_low
    let drain_low = other
  end
  let other = vecmax(v(XM.DRAIN_IN))
  if other gt drain_high
    let drain_high = other
  end
  echo gain_error_{$name}_pct_{$corner} = $&worst
  echo vd_min_{$name}_{$corner} = $&d_low
  echo vd_max_{$name}_{$corner} = $&d_high
  echo drain_min_{$name}_{$corner} = $&drain_low
  echo drain_max_{$name}_{$corner} = $&drain_high
  if worst lt $gain_limit
    echo mirror_gain_error_{$name}_{$corner}: PASS
  else
    echo mirror_gain_error_{$name}_{$corner}: FAIL $&worst % against $gain_limit %
  end
  let d_inside = (d_low gt $d_min_limit) & (d_high lt $d_max_limit)
  if d_inside
    echo mirror_d_window_{$name}_{$corner}: PASS
  else
    echo mirror_d_window_{$name}_{$corner}: FAIL $&d_low to $&d_high V
  end

  * mismatch estimate from the kit's coefficient and gm/I at the bottom of the range
  alter VX dc = 0.45
  let i_step = 0.02*$i_lowest
  let i_stop = $i_lowest + i_step
  dc IIN $i_lowest $&i_stop $&i_step
  echo
  let gm_over_i = ln(i(VDSENSE)[1]/i(VDSENSE)[0])/(v(D)[1] - v(D)[0])
  let sigma3 = 3*sqrt(2)*$avt/sqrt($area)*gm_over_i*100
  echo gm_over_i_{$name}_{$corner} = $&gm_over_i
  echo gain_error_3sigma_estimate_{$name}_pct_{$corner} = $&sigma3
end

* small-step settling at the lowest current of each range: up at 50 ns, down at 50 ns + hold
alter VX dc = 0.45
foreach range 0 1
  if $range eq 0
    set name = low
    set base = 1.52e-6
    set hold = 600e-9
    set step_max = 0.5e-9
    set tau_limit = 60e-9
  else
    set name = high
    set base = 8.2e-6
    set hold = 60e-9
    set step_max = 0.05e-9
    set tau_limit = 6e-9
  end
  let range_v = $range*$supply
  alter VRANGE dc = $&range_v
  let delta = 0.05*$base
  let t_down = 50e-9 + $hold
  let t_stop = 50e-9 + 2*$hold
  set t_down = "$&t_down"
  set t_stop = "$&t_stop"
  alter IIN dc = $base
  alter @ISTEP[pulse] = [ 0 $&delta 50e-9 0.2e-9 0.2e-9 $hold 1 ]
  tran $step_max $t_stop
  echo
  let ix = -i(VX)
  let idd = -i(VDD)
  let window = (time ge 40e-9) & (time le 49e-9)
  let i_before = mean(ix*window)/mean(window)
  let window = (time ge $t_down - 10e-9*$hold/60e-9) & (time le $t_down - 1e-12)
  let i_high = mean(ix*window)/mean(window)
  let window = time ge $t_stop - $hold/6
  let i_after = mean(ix*window)/mean(window)
  let static_current = mean(idd*window)/mean(window)
  let threshold = i_before + 0.632*(i_high - i_before)
  let t_rise = vecmin(time + 1e3*((ix lt threshold) | (time lt 50e-9)))
  let threshold = i_high - 0.632*(i_high - i_after)
  let t_fall = vecmin(time + 1e3*((ix gt threshold) | (time lt $t_down)))
  let tau = t_rise - 50e-9
  let tau_down = t_fall - $t_down
  if tau_down gt tau
    let tau = tau_down
  end
  let tau_ns = tau*1e9
  let static_ua = static_current*1e6
  echo tau_{$name}_ns_{$corner} = $&tau_ns
  echo static_{$name}_ua_{$corner} = $&static_ua
  let step_seen = (i_high - i_before) gt 0.025*$base
  if step_seen & (tau lt $tau_limit)
    echo mirror_settling_{$name}_{$corner}: PASS
  else
    echo mirror_settling_{$name}_{$corner}: FAIL tau $&tau_ns ns
  end
  if static_current lt 0.5e-6
    echo mirror_static_current_{$name}_{$corner}: PASS
  else
    echo mirror_static_current_{$name}_{$corner}: FAIL $&static_ua uA
  end
end

* full-span steps, for the record: what is left at the end of RST (300 ns low, 30 ns high)
foreach range 0 1
  if $range eq 0
    set name = low
    set bottom = 1.52e-6
    set top = 3.1e-6
    set rst = 300e-9
    set hold = 1.2e-6
    set step_max = 1e-9
  else
    set name = high
    set bottom = 8.2e-6
    set top = 18.6e-6
    set rst = 30e-9
    set hold = 120e-9
    set step_max = 0.1e-9
  end
  let range_v = $range*$supply
  alter VRANGE dc = $&range_v
  let delta = $bottom - $top
  let t_up = 50e-9 + $hold
  let t_stop = 50e-9 + 2*$hold
  set t_up = "$&t_up"
  set t_stop = "$&t_stop"
  alter IIN dc = $top
  alter @ISTEP[pulse] = [ 0 $&delta 50e-9 0.2e-9 0.2e-9 $hold 1 ]
  tran $step_max $t_stop
  echo
  let ix = -i(VX)
  let window = (time ge $t_up - $hold/6) & (time lt $t_up)
  let i_bottom = mean(ix*window)/mean(window)
  let window = time ge $t_stop - $hold/6
  let i_top = mean(ix*window)/mean(window)
  let window = (time ge 50e-9 + $rst - 0.5e-9) & (time le 50e-9 + $rst + 0.5e-9)
  let i_fall_rst = mean(ix*window)/mean(window)
  let window = (time ge $t_up + $rst - 0.5e-9) & (time le $t_up + $rst + 0.5e-9)
  let i_rise_rst = mean(ix*window)/mean(window)
  let residual_fall = (i_fall_rst - i_bottom)*1e9
  let residual_rise = (i_rise_rst - i_top)*1e9
  echo residual_after_fall_{$name}_na_{$corner} = $&residual_fall
  echo residual_after_rise_{$name}_na_{$corner} = $&residual_rise
end

* RANGE changes with the current, for the record: time to 0.1% of the new settled current
alter VRANGE dc = 0
alter IIN dc = 2e-6
let range_step = $supply
alter @VRANGE_STEP[pulse] = [ 0 $&range_step 100e-9 0.2e-9 0.2e-9 2e-6 10e-6 ]
alter @ISTEP[pulse] = [ 0 11e-6 100e-9 0.2e-9 0.2e-9 2e-6 10e-6 ]
tran 0.5e-9 4.1e-6
echo
let ix = -i(VX)
let window = (time gt 1.9e-6) & (time lt 2.1e-6)
let final_high = mean(ix*window)/mean(window)
let window = time gt 3.9e-6
let final_low = mean(ix*window)/mean(window)
let inside = (time gt 100e-9) & (time lt 2.1e-6)
let wrong = abs(ix - final_high) gt 13e-9
let settle_to_high = (vecmax(time*inside*wrong) - 100e-9)*1e9
let inside = time gt 2.1e-6
let wrong = abs(ix - final_low) gt 2e-9
let settle_to_low = (vecmax(time*inside*wrong) - 2.1e-6)*1e9
echo range_settle_to_high_ns_{$corner} = $&settle_to_high
echo range_settle_to_low_ns_{$corner} = $&settle_to_low
echo mirror_corner_complete_{$corner}: PASS
.endc

.end
