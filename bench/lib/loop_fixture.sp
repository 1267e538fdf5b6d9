* Clamp loop fixture: bias, both clamps with their real loads, the mirror on D, X held at the reset
* level, array columns on COLP and COLN, and a series voltage injection at each clamp's sense input.
VDD VDD 0 {vdd}
VCOL VCOL 0 {vdd}
VREFS VREFS 0 0.8
RVREF VREFS VREF 500
CVREF VREF 0 1p
IBIAS VDD IBIAS 1u
VRANGE RANGE 0 0
VCTRLP CTRLP 0 0.02
VCTRLN CTRLN 0 0.02

XBIAS VDD 0 IBIAS RANGE VBP VBTAIL VBPEDL VBPEDH VRST VRST VREF VGH VGL boas_bias
XCOLP COLP VCOL CTRLP boas_column
XCOLN COLN VCOL CTRLN boas_column
VINJP SENSEP COLP DC 0 AC 0
VINJN SENSEN COLN DC 0 AC 0
XCLP VDD 0 COLP SENSEP D VREF VBTAIL VBPEDL VBPEDH boas_clamp
XCLN VDD 0 COLN SENSEN X VREF VBTAIL VBPEDL VBPEDH boas_clamp
XMIR VDD 0 D XM RANGE IBIAS VBP boas_mirror
* X and the mirror output sit at the reset level, as at the start of integration
VXHOLD X 0 0.45
VXMHOLD XM 0 0.45
CWCOLP COLP 0 10f
CWCOLN COLN 0 10f
CWD D 0 15f
