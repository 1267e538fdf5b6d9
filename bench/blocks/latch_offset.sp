BOAS latch input offset at a 0.45 V common mode
.include ip/boas_latch.spice
.param vin=0
.option reltol=1e-4
VDD VDD 0 {vdd}

* each step starts from the reset state with X and Y at their sources, and LATCH rises at 2 ns
VLATCH LSRC 0 PULSE(0 {vdd} 2n 0.2n 0.2n 20n 40n)
RLATCH LSRC LATCH 1k

* X and Y float over the decision, as on the integrator's capacitors
VXS XS 0 {0.45 + vin/2}
VYS YS 0 {0.45 - vin/2}
RX XS X 200k
RY YS Y 200k
CX X 0 1p
CY Y 0 1p

XLATCH VDD 0 X Y LATCH CMP boas_latch
CCMP CMP 0 5f

.control
save v(vdd) v(cmp)
set trip_low = -25m
set trip_high = 25m
set trip_steps = 10
set t_step = 0.1n
set t_stop = 12n
set t_read = 11n
op
let vdd_level = v(vdd)
set vdd_v = $&vdd_level
.include bench/blocks/latch_trip.sp
if $trip_valid = 1
  let offset_mv = 1e3*$trip
  echo "offset_mv = $&offset_mv"
else
  echo "no trip point found, no offset figure"
end
.endc
.end
