* BOAS subtracting mirror: low-voltage cascode NMOS mirror with range-selected pairs

.subckt boas_mirror VDD VSS D X RANGE VBN VBP

* range decode
XRANGE_INV_P RANGE_B RANGE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRANGE_INV_N RANGE_B RANGE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate select
* The pass switches carry only gate charge. The idle one leaks 25 pA out of D at ff, 70 C.
XLOW_PASS D RANGE_B GATE_LOW VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOW_PARK GATE_LOW RANGE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHIGH_PASS D RANGE GATE_HIGH VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHIGH_PARK GATE_HIGH RANGE_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* shared cascodes
* Weak inversion up to 18.6 uA leaves at least 0.14 V across XMC2 at X = 0.3 V. A wider or
* longer device loads the mirror drains and slows both ranges.
XMC1 D CASC DRAIN_IN VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC2 X CASC DRAIN_OUT VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascode bias
* Two VBP units in series source 0.5 uA. An L=13 diode sets CASC for the high range and an L=12
* one joins it in the low range, so the drains sit at 0.10 to 0.16 V in both ranges. The longer
* high-range diode lifts the drains 7 mV at 18.75 uA, ss, 0 C, where L=12 left them at 0.099 V.
XCASC_SRC1 CASC_MID VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCASC_SRC2 CASC VBP CASC_MID VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCASC_DIODE CASC CASC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=13 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCASC_SW CASC RANGE_B CASC_LOW VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCASC_DIODE_LOW CASC_LOW CASC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=12 ad=0.29 as=0.29 pd=2.58 ps=2.58

* low-range pair
* 4 units of 21/2 per side, 168 um2 per device. The gate time constant at 1.52 uA is
* 52 ns at ff, 70 C against 60 ns, which sets the area (2.8% gain error at 3 sigma).
* Two common-centroid rows, dummy in out out in dummy and dummy out in in out dummy.
XLOW_IN1 DRAIN_IN GATE_LOW VSS VSS sky130_fd_pr__nfet_01v8 W=21 L=2 ad=6.09 as=6.09 pd=42.58 ps=42.58
XLOW_IN2 DRAIN_IN GATE_LOW VSS VSS sky130_fd_pr__nfet_01v8 W=21 L=2 ad=6.09 as=6.09 pd=42.58 ps=42.58
XLOW_IN3 DRAIN_IN GATE_LOW VSS VSS sky130_fd_pr__nfet_01v8 W=21 L=2 ad=6.09 as=6.09 pd=42.58 ps=42.58
XLOW_IN4 DRAIN_IN GATE_LOW VSS VSS sky130_fd_pr__nfet_01v8 W=21 L=2 ad=6.09 as=6.09 pd=42.58 ps=42.58
XLOW_OUT1 DRAIN_OUT GATE_LOW VSS VSS sky130_fd_pr__nfet_01v8 W=21 L=2 ad=6.09 as=6.09 pd=42.58 ps=42.58
XLOW_OUT2 DRAIN_OUT GATE_LOW VSS VSS sky130_fd_pr__nfet_01v8 W=21 L=2 ad=6.09 as=6.09 pd=42.58 ps=42.58
XLOW_OUT3 DRAIN_OUT GATE_LOW VSS VSS sky130_fd_pr__nfet_01v8 W=21 L=2 ad=6.09 as=6.09 pd=42.58 ps=42.58
XLOW_OUT4 DRAIN_OUT GATE_LOW VSS VSS sky130_fd_pr__nfet_01v8 W=21 L=2 ad=6.09 as=6.09 pd=42.58 ps=42.58
XLOW_DUMMY1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=21 L=2 ad=6.09 as=6.09 pd=42.58 ps=42.58
XLOW_DUMMY2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=21 L=2 ad=6.09 as=6.09 pd=42.58 ps=42.58
XLOW_DUMMY3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=21 L=2 ad=6.09 as=6.09 pd=42.58 ps=42.58
XLOW_DUMMY4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=21 L=2 ad=6.09 as=6.09 pd=42.58 ps=42.58

* high-range pair
* 4 units of 33/0.5 per side, 66 um2 per device. W/L = 264 keeps D below 0.6 V at
* 18.6 uA, ss, 0 C. The gate time constant at 8.2 uA is 5.7 ns at ff, 70 C against 6 ns,
* which sets the area (4.3% gain error at 3 sigma). Rows as in the low pair.
XHIGH_IN1 DRAIN_IN GATE_HIGH VSS VSS sky130_fd_pr__nfet_01v8 W=33 L=0.5 ad=9.57 as=9.57 pd=66.58 ps=66.58
XHIGH_IN2 DRAIN_IN GATE_HIGH VSS VSS sky130_fd_pr__nfet_01v8 W=33 L=0.5 ad=9.57 as=9.57 pd=66.58 ps=66.58
XHIGH_IN3 DRAIN_IN GATE_HIGH VSS VSS sky130_fd_pr__nfet_01v8 W=33 L=0.5 ad=9.57 as=9.57 pd=66.58 ps=66.58
XHIGH_IN4 DRAIN_IN GATE_HIGH VSS VSS sky130_fd_pr__nfet_01v8 W=33 L=0.5 ad=9.57 as=9.57 pd=66.58 ps=66.58
XHIGH_OUT1 DRAIN_OUT GATE_HIGH VSS VSS sky130_fd_pr__nfet_01v8 W=33 L=0.5 ad=9.57 as=9.57 pd=66.58 ps=66.58
XHIGH_OUT2 DRAIN_OUT GATE_HIGH VSS VSS sky130_fd_pr__nfet_01v8 W=33 L=0.5 ad=9.57 as=9.57 pd=66.58 ps=66.58
XHIGH_OUT3 DRAIN_OUT GATE_HIGH VSS VSS sky130_fd_pr__nfet_01v8 W=33 L=0.5 ad=9.57 as=9.57 pd=66.58 ps=66.58
XHIGH_OUT4 DRAIN_OUT GATE_HIGH VSS VSS sky130_fd_pr__nfet_01v8 W=33 L=0.5 ad=9.57 as=9.57 pd=66.58 ps=66.58
XHIGH_DUMMY1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=33 L=0.5 ad=9.57 as=9.57 pd=66.58 ps=66.58
XHIGH_DUMMY2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=33 L=0.5 ad=9.57 as=9.57 pd=66.58 ps=66.58
XHIGH_DUMMY3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=33 L=0.5 ad=9.57 as=9.57 pd=66.58 ps=66.58
XHIGH_DUMMY4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=33 L=0.5 ad=9.57 as=9.57 pd=66.58 ps=66.58

.ends boas_mirror
