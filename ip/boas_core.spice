* BOAS core: clamps, subtracting mirror, integrator, catches, latch, trim DAC and bias
.subckt boas_core VDD VSS COLP COLN VREF IBIAS RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RST LATCH CMP

XBIAS VDD VSS IBIAS RANGE VBP VBTAIL VBPEDL VBPEDH VRST VRST VREF VGH VGL boas_bias

* clamps, each senses its own column pin
XCLP VDD VSS COLP COLP D VREF VBTAIL VBPEDL VBPEDH boas_clamp
XCLN VDD VSS COLN COLN X VREF VBTAIL VBPEDL VBPEDH boas_clamp

XMIR VDD VSS D X RANGE IBIAS VBP boas_mirror
XDAC VDD VSS COLP COLN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE IBIAS VBP boas_trimdac
XINT VDD VSS X Y VRST VREF RST boas_integrator
XLAT VDD VSS X Y LATCH CMP boas_latch

* overflow catches, one on X and its copy on Y
XCATX VDD VSS X RST IBIAS VBP VGH VGL boas_catch
XCATY VDD VSS Y RST IBIAS VBP VGH VGL boas_catch

* estimated wire loads
* column pins run to the pad ring and the DAC, about 60 um of metal each
CWCOLP COLP VSS 10f
CWCOLN COLN VSS 10f
* D and X cross the mirror, X and Y also reach the latch
CWD D VSS 15f
CWX X VSS 20f
CWY Y VSS 20f
CWVRST VRST VSS 10f
* bias lines run the length of the block
CWVBP VBP VSS 10f
CWVBN IBIAS VSS 10f
CWTAIL VBTAIL VSS 10f
CWPEDL VBPEDL VSS 10f
CWPEDH VBPEDH VSS 10f
CWVGH VGH VSS 10f
CWVGL VGL VSS 10f
.ends boas_core
