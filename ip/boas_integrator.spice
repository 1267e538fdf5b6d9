* boas_integrator: integration and hold capacitors, reset switches, overflow catches

.subckt boas_integrator VDD VSS X Y VRST RST VBN VBP

* reset drivers, rstp follows RST and rstn is its complement
xdrv1n rsta RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdrv1p rsta RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdrv2n rstp rsta VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; three switches and eight catch resets
xdrv2p rstp rsta VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv3n rstn rstp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdrv3p rstn rstp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* capacitors, 2 fF/um2 on a side grown by 0.15 um gives 1.00 pF
xcint X VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xchold Y VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* equalize and restore switches
xseq X rstp Y VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; about 0.6 kOhm, X - Y near 2 mV with 10 uA through the reset
xsrx X rstp VRST VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsry Y rstp VRST VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Catch sense gates are capacitively coupled to X and Y and are set during RST to the gate
* voltage of a replica that carries a fixed current. A sense device therefore conducts a known
* fraction of its dead-zone current when the node sits at VRST, whatever the corner, and no DC
* path touches X or Y.

* sense gate references
xrhsrc vgh VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58    ; about 0.1 uA
xrh vgh vgh VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58    ; four high sense devices wide
xrlsnk vgl VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58    ; about 55 nA
xrl vgl vgl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58    ; two low sense devices wide

* high catch on X, sinks from X above about 0.55 V
xchX X sghX sky130_fd_pr__cap_mim_m3_1 w=13 l=13    ; 0.34 pF, 0.88 of a step reaches the sense gate
xzhX sghX rstp vgh VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; long, its leakage reaches the node through the coupling cap
xshX hX1 sghX VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58    ; weak inversion up to 0.5 uA, L=1 keeps DIBL close to the replica
xdhX hX1 hX1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; small node, so the mirror keeps up with a 10 mV/ns ramp
xmhX hX2 hX1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xb2hX hX2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; dead zone, about 0.5 uA
xd2hX hX2 hX2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xohX X hX2 VSS VSS sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98    ; ten times the diode
xr2hX hX2 rstp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* low catch on X, sources into X below about 0.37 V
xclX X sglX sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xzlX sglX rstn vgl VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslX lX1 sglX VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xblX lX1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; dead zone, about 0.15 uA
xdlX lX1 lX1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlX lX2 lX1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb2lX lX2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58    ; second dead zone, about 0.1 uA
xd2lX lX2 lX2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
xolX X lX2 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58    ; ten times the diode
xr1lX lX1 rstp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr2lX lX2 rstn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* high catch on Y, sinks from Y above about 0.55 V
xchY Y sghY sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xzhY sghY rstp vgh VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xshY hY1 sghY VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdhY hY1 hY1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmhY hY2 hY1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xb2hY hY2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2hY hY2 hY2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xohY Y hY2 VSS VSS sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xr2hY hY2 rstp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* low catch on Y, sources into Y below about 0.37 V
xclY Y sglY sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xzlY sglY rstn vgl VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslY lY1 sglY VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xblY lY1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdlY lY1 lY1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlY lY2 lY1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb2lY lY2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd2lY lY2 lY2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
xolY Y lY2 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr1lY lY1 rstp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr2lY lY2 rstn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends boas_integrator
