BOAS overflow catches: levels of X with 10 uA each way, and the catches' supply current
.include bench/blocks/integrator_fixture.sp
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

* RST releases X at 30 ns and the differential current steps in with it, so X leaves VRST on a ramp
VRST_IN RST_IN 0 PWL(0 {vdd} 30n {vdd} 30.2n 0)
VLATCH_IN LATCH_IN 0 0

* one fixture a case, each with the high-range pedestal of 8.2 uA on both feeds
* a: 10 uA into X, b: 10 uA out of X, e: none, with the catches on their own supply
INA VDD FEED_NA PWL(0 8.2u 30n 8.2u 30.2n 18.2u)
IPA FEED_PA 0 8.2u
XA VDD VDD VRST VREF IBIAS VBP VGH VGL RST_IN LATCH_IN FEED_NA FEED_PA XA YA integrator_fixture
INB VDD FEED_NB 8.2u
IPB FEED_PB 0 PWL(0 8.2u 30n 8.2u 30.2n 18.2u)
XB VDD VDD VRST VREF IBIAS VBP VGH VGL RST_IN LATCH_IN FEED_NB FEED_PB XB YB integrator_fixture
VCATCHE VCATCHE 0 {vdd}
INE VDD FEED_NE 8.2u
IPE FEED_PE 0 8.2u
XE VDD VCATCHE VRST VREF IBIAS VBP VGH VGL RST_IN LATCH_IN FEED_NE FEED_PE XE YE integrator_fixture

.control
save xa xb vcatche#branch

* The peak lasts a few nanoseconds, so the step is kept short enough to resolve it within 1 mV.
tran 0.1n 230n 0 0.25n

* levels over the 200 ns after release, the last 2 ns before the end
set t_from = 30n
set t_to = 228n
let sig_v = v(xa)
.include bench/blocks/catch_window_check.sp
let valid_all = window_valid
let high_peak = window_max
let high_hold = window_end
let sig_v = v(xb)
.include bench/blocks/catch_window_check.sp
let valid_all = valid_all & window_valid
let low_dip = window_min
let low_hold = window_end

* supply current of the two catches of case e, integrating and in reset
let sig_v = -1e9*i(vcatche)
set t_from = 130n
.include bench/blocks/catch_window_check.sp
let valid_all = valid_all & window_valid
let static_integrate = window_avg
set t_from = 5n
set t_to = 29n
.include bench/blocks/catch_window_check.sp
let valid_all = valid_all & window_valid
let static_reset = window_avg

if valid_all
  echo "catch_high_peak_v = $&high_peak"
  echo "catch_high_hold_v = $&high_hold"
  echo "catch_low_dip_v = $&low_dip"
  echo "catch_low_hold_v = $&low_hold"
  echo "catch_static_na = $&static_integrate"
  echo "catch_static_reset_na = $&static_reset"
end
.endc
.end
