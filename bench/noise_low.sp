BOAS low-range input-referred noise over the integration bandwidth, estimated from .noise
* ngspice has no periodic noise analysis, so this is an estimate: the small-signal noise of the
* integrating current into X, referred to COLP, over 1 kHz to 0.83 MHz, the noise bandwidth of a
* 600 ns window. The latch's noise is not included.
.include ip/boas_core.spice
VDD VDD 0 {vdd}
VREFS VREFS 0 0.8
RVREF VREFS VREF 500
CVREF VREF 0 1p
IBIAS VDD IBIAS 1u

* columns at mid-scale with their 0.3 pF, the input on COLP
IP 0 COLP DC 510n AC 1
IN 0 COLN DC 510n
CCOLP COLP 0 0.3p
CCOLN COLN 0 0.3p

* integrating phase, code zero, low range
VRST RSTD 0 0
RRST RSTD RST 1k
VLATCH LATCHD 0 0
RLATCH LATCHD LATCH 1k
VRANGE RANGED 0 0
RRANGE RANGED RANGE 1k
VT4 T4D 0 1.8
RT4 T4D TRIM4 1k
VT3 TRIM3 0 0
VT2 TRIM2 0 0
VT1 TRIM1 0 0
VT0 TRIM0 0 0
XCORE VDD 0 COLP COLN VREF IBIAS RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RST LATCH CMP boas_core
CCMP CMP 0 5f

* X held at the reset level, its current read as a voltage (1 V per A)
VXH XH 0 0.45
VXM xcore.x XH 0
HOUT NOUT 0 VXM 1

.control
op
noise v(nout) ip dec 20 1k 833k
setplot noise2
let noise_na = 1e9*inoise_total
echo "noise_na = $&noise_na"
.endc
.end
