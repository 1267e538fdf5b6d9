* boas_latch: PMOS-input StrongARM comparator with an SR output latch

.subckt boas_latch VDD VSS X Y LATCH CMP

* clock buffer, lb is low while LATCH is high
xbuf1n clk1 LATCH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbuf1p clk1 LATCH VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbuf2n clk2 clk1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbuf2p clk2 clk1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xbuf3n lb clk2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; tail and four resets
xbuf3p lb clk2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail
xtail tail lb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58    ; headroom at a 0.65 V input, ss

* Input pair, wells tied to the tail to keep the threshold low at a 0.65 V input. Each side is two
* interdigitated halves (X Y Y X in the layout), each with its own mismatch draw.
xinxa px X tail tail sky130_fd_pr__pfet_01v8_lvt w=7 l=3 ad=2.03 as=2.03 pd=14.58 ps=14.58    ; 42 um2 a side, 2.4 mV pair sigma
xinya py Y tail tail sky130_fd_pr__pfet_01v8_lvt w=7 l=3 ad=2.03 as=2.03 pd=14.58 ps=14.58
xinyb py Y tail tail sky130_fd_pr__pfet_01v8_lvt w=7 l=3 ad=2.03 as=2.03 pd=14.58 ps=14.58
xinxb px X tail tail sky130_fd_pr__pfet_01v8_lvt w=7 l=3 ad=2.03 as=2.03 pd=14.58 ps=14.58

* Kickback dummies. Their channels sit on db, which falls with LATCH as the tail rises, so the
* gate charge they give back cancels most of the charge the input pair takes from X and Y.
* About 2/3 of the pair's width leaves the residue between -45 mV and +60 mV over the corners.
xdbn db clk2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; slow edge, matches the tail rise
xdbp db clk2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdumx db X db db sky130_fd_pr__pfet_01v8_lvt w=9.5 l=3 ad=2.755 as=2.755 pd=19.58 ps=19.58
xdumy db Y db db sky130_fd_pr__pfet_01v8_lvt w=9.5 l=3 ad=2.755 as=2.755 pd=19.58 ps=19.58

* regeneration
xlpx outx outy px VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.45 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; small, as the input pair's current charges it; shorter ones leak too much at ff
xlpy outy outx py VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.45 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlnx outx outy VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58    ; at l=0.15 the ff offset rises to 3.4 mV
xlny outy outx VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Reset to VSS. As the tail rises, the input pair's channel charge pulls px and py about 0.5 V
* below VSS, where their resets clamp them, so the threshold mismatch of those two reaches the input.
xrpx px lb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.8 ad=0.244 as=0.244 pd=2.26 ps=2.26    ; long, for matching
xrpy py lb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.8 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrox outx lb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xroy outy lb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* output buffers, equal loads on both sides
xsxn setb outx VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; equal widths trip early, still above the losing output's peak
xsxp setb outx VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsyn resetb outy VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsyp resetb outy VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NAND SR latch, holds while both StrongARM outputs are low
xq1p q setb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xq2p q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xq1n q setb nq VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xq2n nq qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xqb1p qb resetb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xqb2p qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xqb1n qb resetb nqb VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xqb2n nqb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* output
xon CMP qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xop CMP qb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

.ends boas_latch
