* Array column: sixteen pfet_01v8 cells, their gate source impedance, current servo and wire load
* CTRL sets the column current, 1 V per microamp; VCOL is the array's own supply.
.subckt boas_column COL VCOL CTRL

* target with a 1 ns edge
RCTRL CTRL CTRLF 10k
CCTRL CTRLF 0 0.2p

* servo on the cells' own current
* With mismatch on, the sixteen cells follow any replica only within 5 to 15%, so the servo senses
* the sum of the cells' drain currents, as an array programs its cells against a target. The error
* is divided by the target, which keeps the loop between about 40 ns at 20 nA and a few ns at 10 uA.
BSERVO 0 GSERVO I = 20u*(i(VSUM) - 1u*V(CTRLF))/(1u*abs(V(CTRLF)) + 0.48u)
CSERVO GSERVO 0 1p
* parks the gate at VCOL when the target is zero
RSERVO GSERVO VCOL 1g

* gate driver of the array, 10 kOhm into the sixteen gates
RSRC GSERVO GCOL 10k

XC1 CELLS GCOL VCOL VCOL sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2 CELLS GCOL VCOL VCOL sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC3 CELLS GCOL VCOL VCOL sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC4 CELLS GCOL VCOL VCOL sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC5 CELLS GCOL VCOL VCOL sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC6 CELLS GCOL VCOL VCOL sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC7 CELLS GCOL VCOL VCOL sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC8 CELLS GCOL VCOL VCOL sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC9 CELLS GCOL VCOL VCOL sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC10 CELLS GCOL VCOL VCOL sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC11 CELLS GCOL VCOL VCOL sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC12 CELLS GCOL VCOL VCOL sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC13 CELLS GCOL VCOL VCOL sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC14 CELLS GCOL VCOL VCOL sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC15 CELLS GCOL VCOL VCOL sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC16 CELLS GCOL VCOL VCOL sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VSUM CELLS COL 0

* column wire, 0.3 pF in all with the cells' drains
CWIRE COL 0 0.28p
.ends boas_column
