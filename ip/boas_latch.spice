* boas_latch: PMOS-input StrongARM comparator with SR output latch

.subckt boas_latch VDD VSS X Y LATCH CMP wd=9.5 wdn=1

* clock buffer, LB is low while LATCH is high
xbuf1n clk1 LATCH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuf1p clk1 LATCH VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbuf2n clk2 clk1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbuf2p clk2 clk1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xbuf3n lb clk2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; drives the tail and four resets
xbuf3p lb clk2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail
xtail tail lb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58    ; small drop at CM 0.65 V, ss

* input pair, body at the tail to keep the threshold low at a 0.65 V common mode
xinx px X tail tail sky130_fd_pr__pfet_01v8_lvt w=14 l=3 ad=4.06 as=4.06 pd=28.58 ps=28.58    ; 42 um2, 2.4 mV pair sigma
xiny py Y tail tail sky130_fd_pr__pfet_01v8_lvt w=14 l=3 ad=4.06 as=4.06 pd=28.58 ps=28.58

* kickback dummies: inverted while LB is high, so their gate charge cancels the pair's when LB falls
xdbn db clk2 VSS VSS sky130_fd_pr__nfet_01v8 w={wdn} l=0.15 ad={wdn*0.29} as={wdn*0.29} pd={2*wdn+0.58} ps={2*wdn+0.58}
xdbp db clk2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdumx db X db db sky130_fd_pr__pfet_01v8_lvt w={wd} l=3 ad={wd*0.29} as={wd*0.29} pd={2*wd+0.58} ps={2*wd+0.58}
xdumy db Y db db sky130_fd_pr__pfet_01v8_lvt w={wd} l=3 ad={wd*0.29} as={wd*0.29} pd={2*wd+0.58} ps={2*wd+0.58}

* regeneration
xlpx outx outy px VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlpy outy outx py VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlnx outx outy VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlny outy outx VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset to VSS
xrpx px lb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrpy py lb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrox outx lb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xroy outy lb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output buffers, equal loads on both sides
xsxn setb outx VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsxp setb outx VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsyn resetb outy VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsyp resetb outy VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* NAND SR latch, holds while both StrongARM outputs are low
xq1p q setb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xq2p q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xq1n q setb nq VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xq2n nq qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xqb1p qb resetb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xqb2p qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xqb1n qb resetb nqb VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xqb2n nqb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output
xon CMP qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xop CMP qb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

.ends boas_latch
