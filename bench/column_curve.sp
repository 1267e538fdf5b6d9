BOAS column voltage against the column's current, static, for the datasheet
* column P swept, column N at mid-scale
.include bench/lib/front_end.sp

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
