* BOAS column clamp: regulated cascode around a 5T OTA, with the column pedestal
.subckt boas_clamp VDD VSS COL SENSE OUT VREF VBTAIL VBPEDL VBPEDH

* pedestal, low part always on, high part from a gate line that the bias parks at VDD in the low range
* four units, 425 um^2 in all, for 18 nA of 3-sigma pair mismatch at 1.5 uA and gm/I near 10
XPEDL1 COL VBPEDL VDD VDD sky130_fd_pr__pfet_01v8 w=6.25 l=17 ad=1.81 as=1.81 pd=13.08 ps=13.08
XPEDL2 COL VBPEDL VDD VDD sky130_fd_pr__pfet_01v8 w=6.25 l=17 ad=1.81 as=1.81 pd=13.08 ps=13.08
XPEDL3 COL VBPEDL VDD VDD sky130_fd_pr__pfet_01v8 w=6.25 l=17 ad=1.81 as=1.81 pd=13.08 ps=13.08
XPEDL4 COL VBPEDL VDD VDD sky130_fd_pr__pfet_01v8 w=6.25 l=17 ad=1.81 as=1.81 pd=13.08 ps=13.08
* 6 uA more in the high range, two units, 96 um^2 keeps the mismatch near 80 nA at 3 sigma
XPEDH1 COL VBPEDH VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPEDH2 COL VBPEDH VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cascode, lvt in its own n-well tied to the column to drop the body effect
* wide and short so that it stays in weak inversion up to 18 uA and its gate sits 0.25 to 0.45 V
XCAS OUT GATE COL COL sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* OTA tail, 0.5 uA low range and 4.5 uA high range from VBTAIL
XTAIL TAIL VBTAIL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, 32 um^2 each for about 2.7 mV of pair offset at one sigma
XINR DIODE VREF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XINS GATE SENSE TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* mirror load, L=1 keeps its pole well above the high-range unity-gain frequency
XLDD DIODE DIODE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLDO GATE DIODE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dominant pole at the cascode gate, 0.15 pF puts the loop near 4 MHz (low) and 14 MHz (high)
XCC GATE VSS sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
.ends boas_clamp
