BOAS overflow catches: current into X less the current into Y with X held 20 mV either side of VRST
.include bench/blocks/integrator_fixture.sp
VDD VDD 0 {vdd}

* chip reference and bias current, as the channel gets them
VREFS VREFS 0 0.8
RVREF VREFS VREF 500
CVREF VREF 0 1p
IBIAS VDD IBIAS 1u
VRANGE RANGE 0 0
XBIAS VDD 0 IBIAS RANGE VBP VBTAIL VBPEDL VBPEDH VRST VRST VREF VGH VGL boas_bias
CWVRST VRST 0 10f
CWVGH VGH 0 10f
CWVGL VGL 0 10f

* RST releases at 30 ns; X then moves 20 mV above VRST for 600 ns and 20 mV below for 600 ns
VRST_IN RST_IN 0 PWL(0 {vdd} 30n {vdd} 30.2n 0)
VLATCH_IN LATCH_IN 0 0

* X and Y held by sources from VRST's operating point, which the deck sets before the transient
VXIDLE XIDLE 0 0.45
VSTEP XS XIDLE PWL(0 0 40n 0 50n 20m 640n 20m 650n -20m)
VYIDLE YS 0 0.45
VMX XS X 0
VMY YS Y 0

* the low-range pedestal on both feeds, so X carries no difference current
INF VDD FEED_N 1.52u
IPF FEED_P 0 1.52u
XF VDD VDD VRST VREF IBIAS VBP VGH VGL RST_IN LATCH_IN FEED_N FEED_P X Y integrator_fixture feed=1.52u

.control
op
let idle = v(vrst)
set idle = "$&idle"
alter vxidle dc = $idle
alter vyidle dc = $idle
save vmx#branch vmy#branch
tran 1n 1.25u 0 5n
let sig_v = 1e12*(i(vmx) - i(vmy))

* the last 100 ns of each 600 ns hold, as long as a low-range window
set t_from = 540n
set t_to = 640n
.include bench/blocks/catch_window_check.sp
let valid_all = window_valid
let leak_plus = window_avg
set t_from = 1150n
set t_to = 1250n
.include bench/blocks/catch_window_check.sp
let valid_all = valid_all & window_valid
let leak_minus = window_avg

if valid_all
  echo "leak_plus_pa = $&leak_plus"
  echo "leak_minus_pa = $&leak_minus"
end
.endc
.end
