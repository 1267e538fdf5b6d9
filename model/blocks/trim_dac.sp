BOAS trim DAC for the channel model: column currents at every code of each range
VDD VDD 0 {vdd}
IBIAS VDD IBIAS 1u
VRANGE RANGE 0 0
VREF VREF 0 0.8
XBIAS VDD 0 IBIAS RANGE VBP VBTAIL VBPEDL VBPEDH VRST VRST VREF VGH VGL boas_bias

* columns held at the clamps' level, DAC currents measured through the sources
VCOLP COLP 0 0.8
VCOLN COLN 0 0.8

* code pins, TRIM4 the sign (high adds to COLN), each through a bridge's series resistor
VT4 DRIVE4 0 0
VT3 DRIVE3 0 0
VT2 DRIVE2 0 0
VT1 DRIVE1 0 0
VT0 DRIVE0 0 0
RT4 DRIVE4 TRIM4 1k
RT3 DRIVE3 TRIM3 1k
RT2 DRIVE2 TRIM2 1k
RT1 DRIVE1 TRIM1 1k
RT0 DRIVE0 TRIM0 1k

XDAC VDD 0 COLP COLN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE IBIAS VBP boas_trimdac

.control
op
let supply = v(vdd)
set supply = "$&supply"

foreach high_range 0 1
  set scale = low
  if $high_range = 1
    set scale = high
    alter vrange dc=$supply
  end
  foreach code -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let magnitude = abs($code)
    let b3 = floor(magnitude/8)
    let b2 = floor((magnitude - 8*b3)/4)
    let b1 = floor((magnitude - 8*b3 - 4*b2)/2)
    let b0 = magnitude - 8*b3 - 4*b2 - 2*b1
    let p4 = $supply*($code ge 0)
    let p3 = $supply*b3
    let p2 = $supply*b2
    let p1 = $supply*b1
    let p0 = $supply*b0
    alter vt4 dc=$&p4
    alter vt3 dc=$&p3
    alter vt2 dc=$&p2
    alter vt1 dc=$&p1
    alter vt0 dc=$&p0
    op
    * current steered to COLN less that to COLP, as it adds to the integrated difference
    let trim_na = 1e9*(i(vcoln) - i(vcolp))
    echo "trim_$scale $code $&trim_na"
  end
end
.endc
.end
