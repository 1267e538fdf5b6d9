* Front end on ideal column sources: bias, both clamps with their pedestals, the subtracting mirror
* X is held at the integrator's reset level, and VX measures the current into it. The deck sets IP, IN
* and VRANGE.
VDD VDD 0 {vdd}
IBIAS VDD IBIAS 1u
VRANGE RANGE 0 0
VREFS VREFS 0 0.8
RVREF VREFS VREF 500
XBIAS VDD 0 IBIAS RANGE VBP VBTAIL VBPEDL VBPEDH VRST VRST VREF VGH VGL boas_bias

* column currents
IP VDD COLP 510n
IN VDD COLN 510n
XCLP VDD 0 COLP COLP D VREF VBTAIL VBPEDL VBPEDH boas_clamp
XCLN VDD 0 COLN COLN X VREF VBTAIL VBPEDL VBPEDH boas_clamp
XMIR VDD 0 D X RANGE IBIAS VBP boas_mirror

* X at the integrator's reset level
VX X 0 0.45
