* Array column: sixteen pfet_01v8 cells, their gate source impedance, replica loop and wire load
* CTRL sets the column current, 1 V per microamp; VCOL is the array's own supply.
.subckt boas_column COL VCOL VREF CTRL

* target with a 1 ns edge
RCTRL CTRL CTRLF 10k
CCTRL CTRLF 0 0.2p

* replica cell, drain held at VREF through a current probe
XREP DREP GREP VCOL VCOL sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VREP DREP VREF 0

* servo amplifier: integrates the replica's current error, scaled by the target, onto its gate
* The scaling keeps the loop near 40 ns at 1.25 nA a cell and a few ns at 600 nA. A larger gain at
* low current lets the replica's gate-drain capacitance through the probe turn the loop unstable.
BSERVO 0 GREP I = 20u*(i(VREP) - 62.5n*V(CTRLF))/(62.5n*abs(V(CTRLF)) + 30n)
CSERVO GREP 0 1p
* parks the gate at VCOL when the target is zero
RSERVO GREP VCOL 1g

* gate driver of the array, 10 kOhm into the sixteen gates
RSRC GREP GCOL 10k

XC1 COL GCOL VCOL VCOL sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2 COL GCOL VCOL VCOL sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC3 COL GCOL VCOL VCOL sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC4 COL GCOL VCOL VCOL sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC5 COL GCOL VCOL VCOL sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC6 COL GCOL VCOL VCOL sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC7 COL GCOL VCOL VCOL sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC8 COL GCOL VCOL VCOL sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC9 COL GCOL VCOL VCOL sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC10 COL GCOL VCOL VCOL sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC11 COL GCOL VCOL VCOL sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC12 COL GCOL VCOL VCOL sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC13 COL GCOL VCOL VCOL sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC14 COL GCOL VCOL VCOL sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC15 COL GCOL VCOL VCOL sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC16 COL GCOL VCOL VCOL sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* column wire, 0.3 pF in all with the cells' drains
CWIRE COL 0 0.28p
.ends boas_column
