* BOAS bias: unit references, pedestal and tail gate lines, RANGE switching, VRST buffer
* Ratios are made with m of one unit device: sky130 bins narrow and wide devices apart,
* so W ratios between different widths do not hold.
.subckt boas_bias VDD VSS IBIAS RANGE VBP VBTAIL VBPEDL VBPEDH VRST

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
XNPH1 NPH IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
XNPH2 VBPEDH RANGE NPH VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPPH VBPEDH VBPEDH VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPPK VBPEDH RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OTA tail line, the tail is the same W=2 L=4 unit: 0.5 uA low, 4.5 uA high
* the high range needs the faster clamp to settle a 10 uA column step within its 30 ns RST
XNTL VBTAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNTH1 NTH IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
XNTH2 VBTAIL RANGE NTH VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPTL VBTAIL VBTAIL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VRST reference, about 0.45 uA into 1 MOhm of high-resistance poly
XPRR VREFR VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRR VREFR VSS VSS sky130_fd_pr__res_high_po_0p35 l=1000
XCR VREFR VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* VRST buffer, symmetrical OTA in unity gain, so it sinks and sources the reset current
* tail 0.25 uA always, 1 uA more in the high range
XBT1 BTAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBT2 BTH VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBT3 BTAIL RANGEB BTH VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBIR BDR VREFR BTAIL BTAIL sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBIO BDO VRST BTAIL BTAIL sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBDR BDR BDR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBDO BDO BDO VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output sink, 4x the reference side
XBSK VRST BDR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
* output source through a PMOS mirror, 4x the other side
XBMN BPM BDO VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBMP BPM BPM VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBSR VRST BPM VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
* decoupling, 3.2 pF takes one high-range reset's charge with under 50 mV of step
XCVR VRST VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends boas_bias
