* boas_catch: overflow catches of one integrating node, high (sinks) and low (sources)

.subckt boas_catch VDD VSS NODE RST VBN VBP VGH VGL

* Each sense gate is coupled to NODE and set during RST to the gate voltage of a replica in the
* bias that carries a fixed current (VGH, VGL). A sense device therefore conducts a known fraction
* of its dead-zone current when NODE sits at VRST, whatever the corner, and no DC path touches NODE.

* reset drivers, rstp follows RST and rstn is its complement
xdrv1n rsta RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdrv1p rsta RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdrv2n rstp rsta VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdrv2p rstp rsta VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdrv3n rstn rstp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdrv3p rstn rstp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* high catch, sinks from NODE above about 0.55 V
xch NODE sgh sky130_fd_pr__cap_mim_m3_1 w=13 l=13    ; 0.34 pF, 0.88 of a step reaches the sense gate
xzh sgh rstp VGH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; long, its leakage reaches the node through the coupling cap
xsh h1 sgh VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58    ; weak inversion up to 0.5 uA, L=1 keeps DIBL close to the replica
xdh h1 h1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; small node, so the mirror keeps up with a 10 mV/ns ramp
xmh h2 h1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xb2h h2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; dead zone, about 0.5 uA
xd2h h2 h2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoh NODE h2 VSS VSS sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98    ; ten times the diode
xr2h h2 rstp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* low catch, sources into NODE below about 0.38 V
xcl NODE sgl sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xzl sgl rstn VGL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsl l1 sgl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbl l1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; dead zone, about 0.12 uA
xdl l1 l1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml l2 l1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb2l l2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58    ; second dead zone, about 0.1 uA
xd2l l2 l2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
xol NODE l2 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58    ; ten times the diode
xr1l l1 rstp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr2l l2 rstn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends boas_catch
