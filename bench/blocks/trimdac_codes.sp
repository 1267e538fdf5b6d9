Trim DAC currents at all 32 codes in each range, columns held at VREF
VDD VDD 0 {vdd}
IBIAS VDD IBIAS 1u
VRANGE RANGE 0 0
VREF VREF 0 0.8
XBIAS VDD 0 IBIAS RANGE VBP VBTAIL VBPEDL VBPEDH VRST VRST VREF VGH VGL boas_bias

* columns held at VREF by the clamps, currents measured through the sources
VCOLP COLP 0 0.8
VCOLN COLN 0 0.8

* code drive
* CODE steps from 0 to 31 every 300 ns, a low-range reset, and sets the pins, TRIM4 the sign, each
* through the series resistor of a bridge.
VCODE CODE 0 PWL(0 0 300n 0 301n 1 600n 1 601n 2 900n 2 901n 3 1200n 3 1201n 4 1500n 4 1501n 5
+ 1800n 5 1801n 6 2100n 6 2101n 7 2400n 7 2401n 8 2700n 8 2701n 9 3000n 9 3001n 10
+ 3300n 10 3301n 11 3600n 11 3601n 12 3900n 12 3901n 13 4200n 13 4201n 14 4500n 14 4501n 15
+ 4800n 15 4801n 16 5100n 16 5101n 17 5400n 17 5401n 18 5700n 18 5701n 19 6000n 19 6001n 20
+ 6300n 20 6301n 21 6600n 21 6601n 22 6900n 22 6901n 23 7200n 23 7201n 24 7500n 24 7501n 25
+ 7800n 25 7801n 26 8100n 26 8101n 27 8400n 27 8401n 28 8700n 28 8701n 29 9000n 29 9001n 30
+ 9300n 30 9301n 31)
BDRIVE4 DRIVE4 0 V = {vdd}*(floor(v(code)/16 + 0.01) - 2*floor(v(code)/32 + 0.01))
BDRIVE3 DRIVE3 0 V = {vdd}*(floor(v(code)/8 + 0.01) - 2*floor(v(code)/16 + 0.01))
BDRIVE2 DRIVE2 0 V = {vdd}*(floor(v(code)/4 + 0.01) - 2*floor(v(code)/8 + 0.01))
BDRIVE1 DRIVE1 0 V = {vdd}*(floor(v(code)/2 + 0.01) - 2*floor(v(code)/4 + 0.01))
BDRIVE0 DRIVE0 0 V = {vdd}*(floor(v(code) + 0.01) - 2*floor(v(code)/2 + 0.01))
RTRIM4 DRIVE4 TRIM4 1k
RTRIM3 DRIVE3 TRIM3 1k
RTRIM2 DRIVE2 TRIM2 1k
RTRIM1 DRIVE1 TRIM1 1k
RTRIM0 DRIVE0 TRIM0 1k

* the DAC's own supply, so its current is measured apart from the bias
VDAC VDAC 0 {vdd}
XDAC VDAC 0 COLP COLN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE IBIAS VBP boas_trimdac

* Trapezoidal integration rings in the currents of the ideal column sources, so gear is used.
.option method=gear

.control
op
let supply = v(vdd)
set supply = "$&supply"

* low-range supply current at code 0
* The units always conduct, so the DAC draws the same current at every code.
let supply_na = -1e9*i(vdac)
echo "supply_low_na = $&supply_na"

* low range
set code_hold = 300n
save i(vcolp) i(vcoln)
tran 10n 9.6u
let current_p = i(vcolp)
let current_n = i(vcoln)
.include bench/blocks/trimdac_code_samples.sp
set case = low
.include bench/blocks/trimdac_code_check.sp

* high range
alter vrange dc = $supply
tran 10n 9.6u
let current_p = i(vcolp)
let current_n = i(vcoln)
.include bench/blocks/trimdac_code_samples.sp
set case = high
.include bench/blocks/trimdac_code_check.sp
.endc
.end
