* Integrator fixture: X and Y with their catches and the latch, fed as the core feeds X
.subckt integrator_fixture VDD VCATCH VRST VREF VBN VBP VGH VGL RST_IN LATCH_IN FEED_N FEED_P X Y
+ feed=8.2u

RRST RST_IN RST 1k
RLATCH LATCH_IN LATCH 1k

XINT VDD 0 X Y VRST VREF RST boas_integrator
XCATX VCATCH 0 X RST VBN VBP VGH VGL boas_catch
XCATY VCATCH 0 Y RST VBN VBP VGH VGL boas_catch
XLAT VDD 0 X Y LATCH CMP boas_latch
CCMP CMP 0 5f

* cascodes on X
* Copies of the two cascodes whose drains sit on X in the core: clamp N's pushes FEED_N's current in
* and the mirror's output cascode pulls FEED_P's out, through the same drain capacitance.
XCASN X GATE_N FEED_N FEED_N sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XCASP X GATE_P FEED_P 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascode gates
* Each gate comes from a diode copy at the feed current, so the feeds sit near their core levels
* (COLN at VREF, the mirror drains near 0.13 V) at every corner.
IBN GATE_N 0 {feed}
XDN GATE_N GATE_N COLUMN COLUMN sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
VCOLUMN COLUMN 0 0.8
IBP VDD GATE_P {feed}
XDP GATE_P GATE_P DRAIN 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
VDRAIN DRAIN 0 0.13

* wire loads of X and Y in the core
CWX X 0 20f
CWY Y 0 20f
.ends integrator_fixture
