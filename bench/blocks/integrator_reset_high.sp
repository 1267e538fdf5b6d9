BOAS integrator reset, high range: X - Y and VRST at the end of RST after full-scale conversions
.include bench/blocks/integrator_fixture.sp
.param tick=10n
VDD VDD 0 {vdd}

* chip reference and bias current, as the channel gets them
VREFS VREFS 0 0.8
RVREF VREFS VREF 500
CVREF VREF 0 1p
IBIAS VDD IBIAS 1u
VRANGE RANGE 0 {vdd}
XBIAS VDD 0 IBIAS RANGE VBP VBTAIL VBPEDL VBPEDH VRST VRST VREF VGH VGL boas_bias
CWVRST VRST 0 10f
CWVGH VGH 0 10f
CWVGL VGL 0 10f

* sequencer phases, 3 ticks of RST, 6 of integration and 1 of LATCH, with 0.2 ns edges
* The first RST holds from the operating point and ends at tick 3; conversion k starts at tick 10k.
VRST_IN RST_IN 0 PULSE({vdd} 0 {3*tick} 0.2n 0.2n {7*tick-0.2n} {10*tick})
VLATCH_IN LATCH_IN 0 PULSE(0 {vdd} {9*tick} 0.2n 0.2n {tick-0.2n} {10*tick})

* column currents with the pedestal, applied at the start of RST
* Conversions 0 to 4: equal at the bottom of the range, N full scale, equal, P full scale, equal.
IN VDD FEED_N PWL(0 8.2u {10*tick} 8.2u {10*tick+1n} 18u {20*tick} 18u {20*tick+1n} 8.2u)
IP FEED_P 0 PWL(0 8.2u {30*tick} 8.2u {30*tick+1n} 18u {40*tick} 18u {40*tick+1n} 8.2u)

XFIX VDD VDD VRST VREF IBIAS VBP VGH VGL RST_IN LATCH_IN FEED_N FEED_P X Y integrator_fixture feed=8.2u

.control
save vdd x y vrst xfix.rst
tran 0.2n 441n 0 1n
let rst_v = v(xfix.rst)/v(vdd)
let xy_v = v(x) - v(y)
let vrst_v = v(vrst)

* falls 3 and 5 end the resets of conversions 2 and 4, each after a full-scale conversion
set reset_ends = ( 3 5 )
set t_after = 1n
.include bench/blocks/integrator_reset_check.sp
if reset_check_valid gt 0.5
  echo "xy_reset_mv = $&xy_worst"
  echo "vrst_reset_mv = $&vrst_worst"
  echo "vrst_idle_v = $&vrst_idle"
end
.endc
.end
