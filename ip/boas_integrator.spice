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
xoffma Y VSS VRST VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58    ; mirror cascode, gate below both ends, in two halves as the mirror draws it
xoffmb Y VSS VRST VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xoffca Y VDD VREF VREF sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58    ; clamp N cascode, well at the column voltage, in two halves in one well
xoffcb Y VDD VREF VREF sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

.ends boas_integrator
