* boas_integrator: integration and hold capacitors, equalize and restore switches, matched drains on Y

.subckt boas_integrator VDD VSS X Y VRST VREF RST

* reset drivers, rstp follows RST
xdrv1n rsta RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdrv1p rsta RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdrv2n rstp rsta VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv2p rstp rsta VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* capacitors, 2 fF/um2 on a side grown by 0.15 um gives 1.00 pF
xcint X VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xchold Y VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* equalize and restore switches
xseq X rstp Y VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; about 0.6 kOhm, X - Y near 2 mV with 10 uA through the reset
xsrx X rstp VRST VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsry Y rstp VRST VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* drains that X carries, copied on Y and held off
* X holds the mirror's output cascode and clamp N's cascode. Each copy has the same junction and
* overlap, its well or source at the potential of the original's, so X and Y take equal charge
* from a common-mode kick of the latch.
xoffm Y VSS VRST VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58    ; mirror cascode, gate below both ends
xoffc Y VDD VREF VREF sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58    ; clamp N cascode, well at the column voltage

.ends boas_integrator
