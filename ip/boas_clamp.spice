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
XTAIL TAIL VBTAIL VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58    ; V_DSAT below 0.09 V, saturated under a 1.48 V tail node at ss

* input pair, 32 um^2 each for about 2.7 mV of pair offset at one sigma
* It is twice as wide as long so that its lower V_SG leaves the tail 0.14 V at ss and 1.62 V. A shorter
* L than 4 um gains no threshold in this kit, so the width alone lowers V_SG.
XINR DIODE VREF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XINS GATE SENSE TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* mirror load, L=1 keeps its pole well above the high-range unity-gain frequency
XLDD DIODE DIODE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLDO GATE DIODE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dominant pole at the cascode gate, 0.25 pF puts the loop near 3 MHz (low) and 15 MHz (high)
* It grew with the wider pair's gm, 1.68 times the old pair's in the high range at ff.
XCC GATE VSS sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3
.ends boas_clamp
