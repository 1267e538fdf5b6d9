* BOAS bias: unit references, pedestal and tail gate lines, RANGE switching, VRST, catch references
* Ratios are numbers of one unit device, each its own instance so that each takes its own mismatch
* draw. sky130 bins narrow and wide devices apart, so W ratios between different widths do not hold.
.subckt boas_bias VDD VSS IBIAS RANGE VBP VBTAIL VBPEDL VBPEDH VRST VRST_SENSE VREF VGH VGL

* range logic
XRI1 RANGEB RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRI2 RANGEB RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* NMOS reference, the IBIAS pin is VBN (1 uA in W=2 L=2)
XNREF IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VBP, 1 uA in W=2 L=2
XNPU VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPREF VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* low pedestal line, one W=6.25 L=17 unit at about 0.4 uA; each pedestal is four units
* it never switches, so its slow time constant matters only at power-up
XNPL VBPEDL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPPL VBPEDL VBPEDL VDD VDD sky130_fd_pr__pfet_01v8 w=6.25 l=17 ad=1.81 as=1.81 pd=13.08 ps=13.08

* high pedestal line, one W=6 L=8 unit at 3 uA; each high pedestal is two units
* parked at VDD in the low range
XNPH1A NPH IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNPH1B NPH IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNPH1C NPH IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNPH2 VBPEDH RANGE NPH VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPPH VBPEDH VBPEDH VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPPK VBPEDH RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OTA tail line, 0.5 uA low, 4.5 uA high
* the high range needs the faster clamp to settle a 10 uA column step within its 30 ns RST
XNTL VBTAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNTH1A NTH IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNTH1B NTH IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNTH1C NTH IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNTH1D NTH IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNTH2 VBTAIL RANGE NTH VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPTL VBTAIL VBTAIL VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58    ; the clamps' tail unit

* VRST reference, 9/16 of VREF
* Sixteen equal high-resistance poly units: both legs are of one type, so the ratio holds over the
* resistor corners and temperature. The divider takes about 0.4 uA from VREF and nothing from VDD.
XRD1 VREF VDIV1 VSS sky130_fd_pr__res_high_po_0p35 l=125
XRD2 VDIV1 VDIV2 VSS sky130_fd_pr__res_high_po_0p35 l=125
XRD3 VDIV2 VDIV3 VSS sky130_fd_pr__res_high_po_0p35 l=125
XRD4 VDIV3 VDIV4 VSS sky130_fd_pr__res_high_po_0p35 l=125
XRD5 VDIV4 VDIV5 VSS sky130_fd_pr__res_high_po_0p35 l=125
XRD6 VDIV5 VDIV6 VSS sky130_fd_pr__res_high_po_0p35 l=125
XRD7 VDIV6 VREFR VSS sky130_fd_pr__res_high_po_0p35 l=125
XRD8 VREFR VDIV8 VSS sky130_fd_pr__res_high_po_0p35 l=125
XRD9 VDIV8 VDIV9 VSS sky130_fd_pr__res_high_po_0p35 l=125
XRD10 VDIV9 VDIV10 VSS sky130_fd_pr__res_high_po_0p35 l=125
XRD11 VDIV10 VDIV11 VSS sky130_fd_pr__res_high_po_0p35 l=125
XRD12 VDIV11 VDIV12 VSS sky130_fd_pr__res_high_po_0p35 l=125
XRD13 VDIV12 VDIV13 VSS sky130_fd_pr__res_high_po_0p35 l=125
XRD14 VDIV13 VDIV14 VSS sky130_fd_pr__res_high_po_0p35 l=125
XRD15 VDIV14 VDIV15 VSS sky130_fd_pr__res_high_po_0p35 l=125
XRD16 VDIV15 VSS VSS sky130_fd_pr__res_high_po_0p35 l=125
XCR VREFR VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* VRST buffer, symmetrical OTA in unity gain with a class-AB output
* tail 0.25 uA always, 1 uA more in the high range
* The loads carry the common-mode current only, and the difference flows through the resistors, so a
* small error swings BDR and BDO apart by up to a few hundred millivolts. The output units run in weak
* inversion and their current grows exponentially with that swing, so the peak output current is not
* tied to the quiescent 4x.
XBT1 BTAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBT2 BTH VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBT3 BTAIL RANGEB BTH VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBIR BDR VREFR BTAIL BTAIL sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58    ; weak inversion, most gm for the tail
* The sense input has a pin of its own, tied to VRST in the core, so that a bench can open the loop.
XBIO BDO VRST_SENSE BTAIL BTAIL sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBDR BDR BCM VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBDO BDO BCM VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* load resistors, 1 MOhm high and 2.5 MOhm low
* The low range's tail gives 5 times less gm, so it gets the longer resistor. The high range's is limited
* by the pole at BDR and BDO, which keeps the phase margin above 60 deg with 6 uA of load.
XBRR BDR BSR VSS sky130_fd_pr__res_high_po_0p35 l=1087
XBRRL BSR BCM VSS sky130_fd_pr__res_high_po_0p35 l=1630
XBSWR BSR RANGE BCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBRO BDO BSO VSS sky130_fd_pr__res_high_po_0p35 l=1087
XBROL BSO BCM VSS sky130_fd_pr__res_high_po_0p35 l=1630
XBSWO BSO RANGE BCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output sink, 4 units against one load
* Short units keep the gate capacitance on BDR small.
XBSKA VRST BDR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBSKB VRST BDR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBSKC VRST BDR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBSKD VRST BDR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output source through a PMOS mirror, 4 units
XBMN BPM BDO VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBMP BPM BPM VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBSRA VRST BPM VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBSRB VRST BPM VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBSRC VRST BPM VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBSRD VRST BPM VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* decoupling, 40 pF in five plates
* A reset after a full-scale conversion returns up to 0.5 pC within 30 ns, faster than the buffer can
* answer, so the plates take it as a step of about 12 mV. The buffer returns it before the next reset.
XCVR1 VRST VSS sky130_fd_pr__cap_mim_m3_1 w=63.25 l=63.25
XCVR2 VRST VSS sky130_fd_pr__cap_mim_m3_1 w=63.25 l=63.25
XCVR3 VRST VSS sky130_fd_pr__cap_mim_m3_1 w=63.25 l=63.25
XCVR4 VRST VSS sky130_fd_pr__cap_mim_m3_1 w=63.25 l=63.25
XCVR5 VRST VSS sky130_fd_pr__cap_mim_m3_1 w=63.25 l=63.25

* catch references
* Each catch sets its sense gates during RST to these replica gate voltages, see boas_catch.
XRHSRC VGH VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58    ; about 0.1 uA
XRH VGH VGH VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58    ; four high sense devices wide
XRLSNK VGL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58    ; about 55 nA
XRL VGL VGL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58    ; 1.75 low sense devices wide, for 0.3 V at ff and 70 C
.ends boas_bias
