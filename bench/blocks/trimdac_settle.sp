Trim DAC settling after a RANGE change at code +15 and after a code change from +15 to -15
VDD VDD 0 {vdd}
IBIAS VDD IBIAS 1u
VREF VREF 0 0.8
XBIAS VDD 0 IBIAS RANGE VBP VBTAIL VBPEDL VBPEDH VRST VRST VREF VGH VGL boas_bias

* columns held at VREF by the clamps, currents measured through the sources
VCOLP COLP 0 0.8
VCOLN COLN 0 0.8

* code +15, and -15 once the sign pin rises; each pin through the series resistor of a bridge
* The step sources idle until the control block gives them a delay, and the hold sources set a
* level for the operating points.
VSIGN_STEP SIGN_STEP 0 PULSE(0 {vdd} 1 0.2n 0.2n 1 2)
VSIGN_HOLD SIGN_DRIVE SIGN_STEP 0
RTRIM4 SIGN_DRIVE TRIM4 1k
RTRIM3 VDD TRIM3 1k
RTRIM2 VDD TRIM2 1k
RTRIM1 VDD TRIM1 1k
RTRIM0 VDD TRIM0 1k

* range pin, rising at 100 ns and falling at 3.1 us
VRANGE_STEP RANGE_STEP 0 PULSE(0 {vdd} 100n 0.2n 0.2n 3u 10u)
VRANGE_HOLD RANGE_DRIVE RANGE_STEP 0
RRANGE RANGE_DRIVE RANGE 1k

XDAC VDD 0 COLP COLN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE IBIAS VBP boas_trimdac

* Trapezoidal integration rings in the currents of the ideal column sources, so gear is used.
.option method=gear

.control
* settled currents: COLP at code +15 and I_P - I_N at code -15, each range
op
let supply = v(vdd)
let final = i(vcolp)
set supply = "$&supply"
set final_low = "$&final"
alter vsign_hold dc = $supply
op
let final = i(vcolp) - i(vcoln)
set final_low_minus = "$&final"
alter vrange_hold dc = $supply
op
let final = i(vcolp) - i(vcoln)
set final_high_minus = "$&final"
alter vsign_hold dc = 0
op
let final = i(vcolp)
set final_high = "$&final"
alter vrange_hold dc = 0
save i(vcolp) i(vcoln)

* RANGE up and back down at code +15
tran 2n 6.1u
let settling = i(vcolp)

set case = to_high
set t_change = 100n
set t_stop = 3.1u
set settle_final = $final_high
let tolerance = 0.25*$final_high/15
set settle_tolerance = "$&tolerance"
.include bench/blocks/trimdac_settle_check.sp

set case = to_low
set t_change = 3.1u
set t_stop = 6.1u
set settle_final = $final_low
let tolerance = 0.25*$final_low/15
set settle_tolerance = "$&tolerance"
.include bench/blocks/trimdac_settle_check.sp

* code +15 to -15 in the low range, against the 300 ns reset
alter @vrange_step[pulse] = [ 0 $supply 1 0.2n 0.2n 1 2 ]
alter @vsign_step[pulse] = [ 0 $supply 100n 0.2n 0.2n 10u 20u ]
tran 1n 1.1u
let settling = i(vcolp) - i(vcoln)
set case = code_low
set t_change = 100n
set t_stop = 1.1u
set settle_final = $final_low_minus
let tolerance = 0.25*$final_low/15
set settle_tolerance = "$&tolerance"
.include bench/blocks/trimdac_settle_check.sp

* the same in the high range, against the 30 ns reset
alter vrange_hold dc = $supply
tran 0.1n 200n
let settling = i(vcolp) - i(vcoln)
set case = code_high
set t_stop = 200n
set settle_final = $final_high_minus
let tolerance = 0.25*$final_high/15
set settle_tolerance = "$&tolerance"
.include bench/blocks/trimdac_settle_check.sp
.endc
.end
