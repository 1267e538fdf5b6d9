BOAS overflow catches: levels of X with 1 uA each way at the end of a low-range window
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

* RST releases X at 30 ns and the differential current steps in with it, so X leaves VRST on a ramp
VRST_IN RST_IN 0 PWL(0 {vdd} 30n {vdd} 30.2n 0)
VLATCH_IN LATCH_IN 0 0

* one fixture a case, each with the low-range pedestal of 1.52 uA on both feeds
* c: 1 uA into X, d: 1 uA out of X
INC VDD FEED_NC PWL(0 1.52u 30n 1.52u 30.2n 2.52u)
IPC FEED_PC 0 1.52u
XC VDD VDD VRST VREF IBIAS VBP VGH VGL RST_IN LATCH_IN FEED_NC FEED_PC XC YC integrator_fixture feed=1.52u
IND VDD FEED_ND 1.52u
IPD FEED_PD 0 PWL(0 1.52u 30n 1.52u 30.2n 2.52u)
XD VDD VDD VRST VREF IBIAS VBP VGH VGL RST_IN LATCH_IN FEED_ND FEED_PD XD YD integrator_fixture feed=1.52u

.control
save xc xd
tran 0.5n 630n 0 2n

* X 600 ns after release; a 1 uA ramp reaches a catch after about 150 ns and settles well after
set t_from = 30n
set t_to = 628n
let sig_v = v(xc)
.include bench/blocks/catch_window_check.sp
let valid_all = window_valid
let high_onset = window_end
let sig_v = v(xd)
.include bench/blocks/catch_window_check.sp
let valid_all = valid_all & window_valid
let low_onset = window_end

if valid_all
  echo "catch_high_onset_v = $&high_onset"
  echo "catch_low_onset_v = $&low_onset"
end
.endc
.end
