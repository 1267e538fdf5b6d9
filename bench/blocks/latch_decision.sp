BOAS latch decision time and kickback at a 1 mV input, common modes 0.30, 0.45 and 0.65 V
.include ip/boas_latch.spice
.param vin=1m
.option reltol=1e-4
VDD VDD 0 {vdd}

* LATCH at 20 ns sets CMP low, then the decisions at 3 and 6 us drive it high and low again.
* LATCH stays high for 100 ns, as in the low range.
VLATCH LSRC 0 PULSE(0 {vdd} 20n 0.2n 0.2n 100n 3u)

* X and Y are 1 pF nodes fed through 200 kOhm. The time constant, about 0.3 us with the latch's
* gates, leaves them floating over a decision and settles X - Y within 1 uV between decisions.
XCM300 VDD LSRC X300 Y300 CMP300 LATCH300 latch_fixture vcm=0.30
XCM450 VDD LSRC X450 Y450 CMP450 LATCH450 latch_fixture vcm=0.45
XCM650 VDD LSRC X650 Y650 CMP650 LATCH650 latch_fixture vcm=0.65

.subckt latch_fixture VDD LSRC X Y CMP LATCH vcm=0.45
VXS XS 0 PWL(0 {vcm+vin} 200n {vcm+vin} 201n {vcm-vin} 3.2u {vcm-vin} 3.201u {vcm+vin})
VYS YS 0 {vcm}
RX XS X 200k
RY YS Y 200k
CX X 0 1p
CY Y 0 1p
RLATCH LSRC LATCH 1k
XLATCH VDD 0 X Y LATCH CMP boas_latch
CCMP CMP 0 5f
.ends latch_fixture

.control
save v(vdd) i(vdd) v(latch300) v(cmp300) v(x300) v(y300) v(latch450) v(cmp450) v(x450) v(y450)
+ v(latch650) v(cmp650) v(x650) v(y650)
tran 1n 6.1u 0 20n
let vdd_level = v(vdd)[0]
set vdd_v = $&vdd_level
set t_up = 3.015u
set t_down = 6.015u
set t_hold = 9n

* supply current of one latch, reset and latched
meas tran current_reset avg i(vdd) from=2u to=3u
meas tran current_latched avg i(vdd) from=3.05u to=3.115u
let static_na = 1e9*abs(current_reset)/3
if abs(current_latched) gt abs(current_reset)
  let static_na = 1e9*abs(current_latched)/3
end
echo "static_na = $&static_na"

set worst_valid = 1
let worst_time = 0
let worst_kick = 0
let worst_left = 0
let worst_cm = 0
foreach cm 300 450 650
  let latch_v = v(latch{$cm})
  let cmp_v = v(cmp{$cm})
  let dx_v = v(x{$cm}) - v(y{$cm})
  let cm_v = (v(x{$cm}) + v(y{$cm}))/2
.include bench/blocks/latch_timing.sp
  if timing_valid gt 0.5
    let decision_ns = 1e9*decision_time
    let kick_mv = 1e3*kick
    let kick_left_mv = 1e3*kick_left
    let kick_common_mv = 1e3*kick_cm
    echo "decision_cm{$cm}_ns = $&decision_ns"
    echo "kick_cm{$cm}_mv = $&kick_mv"
    echo "kick_left_cm{$cm}_mv = $&kick_left_mv"
    echo "kick_common_cm{$cm}_mv = $&kick_common_mv"
    if decision_time gt worst_time
      let worst_time = decision_time
    end
    if kick gt worst_kick
      let worst_kick = kick
    end
    if kick_left gt worst_left
      let worst_left = kick_left
    end
    if kick_cm gt worst_cm
      let worst_cm = kick_cm
    end
  else
    echo "no decision time or kickback at a 0.$cm V common mode"
    set worst_valid = 0
  end
end
if $worst_valid gt 0.5
  let decision_ns = 1e9*worst_time
  let kick_mv = 1e3*worst_kick
  let kick_left_mv = 1e3*worst_left
  let kick_common_mv = 1e3*worst_cm
  echo "decision_ns = $&decision_ns"
  echo "kick_mv = $&kick_mv"
  echo "kick_left_mv = $&kick_left_mv"
  echo "kick_common_mv = $&kick_common_mv"
else
  echo "a common mode gave no figure, no worst decision time or kickback"
end
.endc
.end
