BOAS column voltage against the column's current, static, for the datasheet
VDD VDD 0 {vdd}
IBIAS VDD IBIAS 1u
VRANGE RANGE 0 0
VREFS VREFS 0 0.8
RVREF VREFS VREF 500
XBIAS VDD 0 IBIAS RANGE VBP VBTAIL VBPEDL VBPEDH VRST VREF VGH VGL boas_bias

* column P swept, column N at mid-scale, X held at the reset level
IP VDD COLP 510n
IN VDD COLN 510n
XCLP VDD 0 COLP COLP D VREF VBTAIL VBPEDL VBPEDH boas_clamp
XCLN VDD 0 COLN COLN X VREF VBTAIL VBPEDL VBPEDH boas_clamp
XMIR VDD 0 D X RANGE IBIAS VBP boas_mirror
VX X 0 0.45

.control
op
let supply = v(vdd)
set supply = "$&supply"

* low range
dc ip 20n 1u 10n
let column_mv = 1e3*v(colp)
wrdata column_low.txt column_mv
let span_mv = vecmax(column_mv) - vecmin(column_mv)
echo "span_low_mv = $&span_mv"

* high range
alter vrange dc=$supply
alter in dc=5.1u
dc ip 0.2u 10u 0.1u
let column_mv = 1e3*v(colp)
wrdata column_high.txt column_mv
let span_mv = vecmax(column_mv) - vecmin(column_mv)
echo "span_high_mv = $&span_mv"
.endc
.end
