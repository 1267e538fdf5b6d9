BOAS integrator reset, high range: VRST and X - Y at the end of every RST over runs of full-scale conversions
.include bench/blocks/integrator_fixture.sp
.param tick=10n
.param run=200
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
VRST_IN RST_IN 0 PULSE({vdd} 0 {3*tick} 0.2n 0.2n {7*tick-0.2n} {10*tick})
VLATCH_IN LATCH_IN 0 PULSE(0 {vdd} {9*tick} 0.2n 0.2n {tick-0.2n} {10*tick})

* column currents with the pedestal, applied at the start of RST
* Conversion 0 is equal at the bottom of the range, then come a run of N full scale, five equal, a run of
* P full scale and five equal.
IN VDD FEED_N PWL(0 8.2u {10*tick} 8.2u {10*tick+1n} 18u {(10+10*run)*tick} 18u {(10+10*run)*tick+1n} 8.2u)
IP FEED_P 0 PWL(0 8.2u {(60+10*run)*tick} 8.2u {(60+10*run)*tick+1n} 18u {(60+20*run)*tick} 18u
+ {(60+20*run)*tick+1n} 8.2u)

XFIX VDD VDD VRST VREF IBIAS VBP VGH VGL RST_IN LATCH_IN FEED_N FEED_P X Y integrator_fixture feed=8.2u

* the runs and the five equal conversions after each, then one more reset
.tran 0.2n {((2*run + 11)*10 + 1)*tick} 0 1n

.control
save vdd x y vrst xfix.rst
run
let rst_v = v(xfix.rst)/v(vdd)
let xy_v = v(x) - v(y)
let vrst_v = v(vrst)

set t_after = 1n
.include bench/blocks/integrator_run_check.sp
if run_check_valid gt 0.5
  echo "vrst_run_mv = $&vrst_run"
  echo "xy_run_mv = $&xy_run"
  echo "resets_judged = $&resets_judged"
end
.endc
.end
