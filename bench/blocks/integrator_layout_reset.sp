BOAS integrator alone, high-range timing: X - Y at the end of RST after a charge of either sign on X
.param tick=10n feed=8.2u step=3u
VDD VDD 0 {vdd}

* VRST and VREF as the bias delivers them
* VRST sits behind 10 kOhm, of the order of the buffer's output resistance, and the 40 pF of
* decoupling, which takes the charge that each reset returns as in the core.
VRSTS VRSTS 0 0.45
RVRST VRSTS VRST 10k
CVRST VRST 0 40p
VREFS VREFS 0 0.8
RVREF VREFS VREF 500
CVREF VREF 0 1p

* sequencer RST, 3 ticks of every 10, through its 1 kOhm with 0.2 ns edges
* The first RST holds from the operating point and ends at tick 3; conversion k starts at tick 10k.
VRST_IN RST_IN 0 PULSE({vdd} 0 {3*tick} 0.2n 0.2n {7*tick-0.2n} {10*tick})
RRST RST_IN RST 1k

XINT VDD 0 X Y VRST VREF RST boas_integrator

* drains on X
* The two cascodes whose drains sit on X in the core: clamp N's pushes FEED_N's current in and the
* mirror's output cascode pulls FEED_P's out, with the junctions that the off devices copy on Y.
XCASN X GATE_N FEED_N FEED_N sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XCASP X GATE_P FEED_P 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascode gates from diode copies at the feed current, COLN at VREF and the mirror drain at 0.13 V
IBN GATE_N 0 {feed}
XDN GATE_N GATE_N COLUMN COLUMN sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
VCOLUMN COLUMN 0 0.8
IBP VDD GATE_P {feed}
XDP GATE_P GATE_P DRAIN 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
VDRAIN DRAIN 0 0.13

* feeds, changed at the start of RST
* Conversions 0 to 4: equal, 3 uA more into X, equal, 3 uA more out of X, equal. 3 uA over the
* 70 ns between RST falling and rising moves X by about 0.2 V, a little more than the catches
* allow in the core.
IN VDD FEED_N PWL(0 {feed} {10*tick} {feed} {10*tick+1n} {feed+step} {20*tick} {feed+step}
+ {20*tick+1n} {feed})
IP FEED_P 0 PWL(0 {feed} {30*tick} {feed} {30*tick+1n} {feed+step} {40*tick} {feed+step}
+ {40*tick+1n} {feed})

.control
save vdd x y vrst rst
tran 0.2n 441n 0 1n
let rst_v = v(rst)/v(vdd)
let xy_v = v(x) - v(y)
let vrst_v = v(vrst)

* X - Y as each charged conversion ends, 1 ns before RST rises
let swing_up = 0
let swing_down = 0
let t_end = -1
meas tran t_end when rst_v=0.5 rise=2
if t_end gt 0
  let t_read = t_end - 1n
  meas tran swing_up find xy_v at=t_read
end
let t_end = -1
meas tran t_end when rst_v=0.5 rise=4
if t_end gt 0
  let t_read = t_end - 1n
  meas tran swing_down find xy_v at=t_read
end

* falls 3 and 5 end the resets that follow the charged conversions
set reset_ends = ( 3 5 )
set t_after = 1n
.include bench/blocks/integrator_reset_check.sp
if (swing_up gt 0.1) & (swing_down lt -0.1)
  if reset_check_valid gt 0.5
    echo "xy_reset_mv = $&xy_worst"
  end
else
  echo "X moved by $&swing_up and $&swing_down V before the judged resets, less than 0.1 V, no reset figure"
end
.endc
.end
