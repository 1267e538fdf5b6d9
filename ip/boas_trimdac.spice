* BOAS trim DAC: signed binary PMOS current DAC, 6.1 nA or 67 nA LSB by RANGE

.subckt boas_trimdac VDD VSS COLP COLN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE VBN VBP

* reference current
* Five VBN units in series sink 0.20 uA. At W=2 the stack gave 0.186 uA, so the units are
* W=2.15, which stays in the model bin of the W=2 bias diode. Half the reference with half the
* diode saves 0.2 uW in the low range, but took 2.5 us to settle after a RANGE change.
XREF_SINK1 REF VBN REF_S1 VSS sky130_fd_pr__nfet_01v8 W=2.15 L=2 ad=0.62 as=0.62 pd=4.88 ps=4.88
XREF_SINK2 REF_S1 VBN REF_S2 VSS sky130_fd_pr__nfet_01v8 W=2.15 L=2 ad=0.62 as=0.62 pd=4.88 ps=4.88
XREF_SINK3 REF_S2 VBN REF_S3 VSS sky130_fd_pr__nfet_01v8 W=2.15 L=2 ad=0.62 as=0.62 pd=4.88 ps=4.88
XREF_SINK4 REF_S3 VBN REF_S4 VSS sky130_fd_pr__nfet_01v8 W=2.15 L=2 ad=0.62 as=0.62 pd=4.88 ps=4.88
XREF_SINK5 REF_S4 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2.15 L=2 ad=0.62 as=0.62 pd=4.88 ps=4.88

* unit gate
* The diode is made of unit devices, 3 in the high range and 33 in the low range, so a unit
* carries 67 nA or 6.1 nA at every temperature. The spans of 15 units cover 3.5 sigma of the
* untrimmed offset in each range. Each unit is its own instance and draws its own mismatch.
XDIODE_HIGH1 REF REF VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIODE_HIGH2 REF REF VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIODE_HIGH3 REF REF VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIODE_LOW1 LOW_DRAIN LOW_GATE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIODE_LOW2 LOW_DRAIN LOW_GATE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIODE_LOW3 LOW_DRAIN LOW_GATE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIODE_LOW4 LOW_DRAIN LOW_GATE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIODE_LOW5 LOW_DRAIN LOW_GATE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIODE_LOW6 LOW_DRAIN LOW_GATE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIODE_LOW7 LOW_DRAIN LOW_GATE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIODE_LOW8 LOW_DRAIN LOW_GATE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIODE_LOW9 LOW_DRAIN LOW_GATE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIODE_LOW10 LOW_DRAIN LOW_GATE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIODE_LOW11 LOW_DRAIN LOW_GATE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIODE_LOW12 LOW_DRAIN LOW_GATE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIODE_LOW13 LOW_DRAIN LOW_GATE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIODE_LOW14 LOW_DRAIN LOW_GATE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIODE_LOW15 LOW_DRAIN LOW_GATE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIODE_LOW16 LOW_DRAIN LOW_GATE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIODE_LOW17 LOW_DRAIN LOW_GATE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIODE_LOW18 LOW_DRAIN LOW_GATE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIODE_LOW19 LOW_DRAIN LOW_GATE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIODE_LOW20 LOW_DRAIN LOW_GATE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIODE_LOW21 LOW_DRAIN LOW_GATE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIODE_LOW22 LOW_DRAIN LOW_GATE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIODE_LOW23 LOW_DRAIN LOW_GATE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIODE_LOW24 LOW_DRAIN LOW_GATE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIODE_LOW25 LOW_DRAIN LOW_GATE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIODE_LOW26 LOW_DRAIN LOW_GATE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIODE_LOW27 LOW_DRAIN LOW_GATE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIODE_LOW28 LOW_DRAIN LOW_GATE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIODE_LOW29 LOW_DRAIN LOW_GATE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIODE_LOW30 LOW_DRAIN LOW_GATE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* low-range diode switching
* In the high range the 30 low-range units are kept at the low-range gate voltage by a sink of
* 30/33 of the reference, their share in the low range. Left unbiased, they made the DAC take
* more than 3 us to settle after a RANGE change; biased, it takes under 2 us.
* The gate joins REF through its own switch, so the drain switch's drop does not matter.
* REF sits 0.52 to 1.18 V over the corners, so the switches are transmission gates.
XRANGE_INV_P RANGE_B RANGE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRANGE_INV_N RANGE_B RANGE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLOW_DRAIN_SW_N LOW_DRAIN RANGE_B REF VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLOW_DRAIN_SW_P LOW_DRAIN RANGE REF VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLOW_GATE_SW_N LOW_GATE RANGE_B REF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLOW_GATE_SW_P LOW_GATE RANGE REF VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLOW_PARK_SW_N LOW_GATE RANGE LOW_DRAIN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLOW_PARK_SW_P LOW_GATE RANGE_B LOW_DRAIN VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPARK_EN LOW_DRAIN RANGE PARK_S0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPARK_SINK1 PARK_S0 VBN PARK_S1 VSS sky130_fd_pr__nfet_01v8 W=1.95 L=2 ad=0.57 as=0.57 pd=4.48 ps=4.48
XPARK_SINK2 PARK_S1 VBN PARK_S2 VSS sky130_fd_pr__nfet_01v8 W=1.95 L=2 ad=0.57 as=0.57 pd=4.48 ps=4.48
XPARK_SINK3 PARK_S2 VBN PARK_S3 VSS sky130_fd_pr__nfet_01v8 W=1.95 L=2 ad=0.57 as=0.57 pd=4.48 ps=4.48
XPARK_SINK4 PARK_S3 VBN PARK_S4 VSS sky130_fd_pr__nfet_01v8 W=1.95 L=2 ad=0.57 as=0.57 pd=4.48 ps=4.48
XPARK_SINK5 PARK_S4 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1.95 L=2 ad=0.57 as=0.57 pd=4.48 ps=4.48

* sign decode
* Logic at L=0.5 leaks a few nA at ff, 70 C, where L=0.15 leaked 30 nA.
XSIGN_INV_P SIGN_B TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSIGN_INV_N SIGN_B TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 0: 1 unit
* Units of W=1, L=8 keep every step above 0.78 LSB over 20 mismatch samples at each corner.
* Their drains go to COLP, COLN or the dump at VSS and never stop conducting.
XUNIT0_1 CELL0 REF VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTO_P0_PA TO_P0_B TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTO_P0_PB TO_P0_B SIGN_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTO_P0_NA TO_P0_B TRIM0 TO_P0_MID VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTO_P0_NB TO_P0_MID SIGN_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTO_N0_PA TO_N0_B TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTO_N0_PB TO_N0_B TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTO_N0_NA TO_N0_B TRIM0 TO_N0_MID VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTO_N0_NB TO_N0_MID TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSW_P0 COLP TO_P0_B CELL0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSW_N0 COLN TO_N0_B CELL0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSW_DUMP0 VSS TRIM0 CELL0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 1: 2 units
XUNIT1_1 CELL1 REF VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT1_2 CELL1 REF VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTO_P1_PA TO_P1_B TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTO_P1_PB TO_P1_B SIGN_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTO_P1_NA TO_P1_B TRIM1 TO_P1_MID VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTO_P1_NB TO_P1_MID SIGN_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTO_N1_PA TO_N1_B TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTO_N1_PB TO_N1_B TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTO_N1_NA TO_N1_B TRIM1 TO_N1_MID VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTO_N1_NB TO_N1_MID TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSW_P1 COLP TO_P1_B CELL1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSW_N1 COLN TO_N1_B CELL1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSW_DUMP1 VSS TRIM1 CELL1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 2: 4 units
XUNIT2_1 CELL2 REF VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT2_2 CELL2 REF VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT2_3 CELL2 REF VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT2_4 CELL2 REF VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTO_P2_PA TO_P2_B TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTO_P2_PB TO_P2_B SIGN_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTO_P2_NA TO_P2_B TRIM2 TO_P2_MID VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTO_P2_NB TO_P2_MID SIGN_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTO_N2_PA TO_N2_B TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTO_N2_PB TO_N2_B TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTO_N2_NA TO_N2_B TRIM2 TO_N2_MID VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTO_N2_NB TO_N2_MID TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSW_P2 COLP TO_P2_B CELL2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSW_N2 COLN TO_N2_B CELL2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSW_DUMP2 VSS TRIM2 CELL2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 3: 8 units
XUNIT3_1 CELL3 REF VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT3_2 CELL3 REF VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT3_3 CELL3 REF VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT3_4 CELL3 REF VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT3_5 CELL3 REF VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT3_6 CELL3 REF VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT3_7 CELL3 REF VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT3_8 CELL3 REF VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTO_P3_PA TO_P3_B TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTO_P3_PB TO_P3_B SIGN_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTO_P3_NA TO_P3_B TRIM3 TO_P3_MID VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTO_P3_NB TO_P3_MID SIGN_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTO_N3_PA TO_N3_B TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTO_N3_PB TO_N3_B TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTO_N3_NA TO_N3_B TRIM3 TO_N3_MID VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTO_N3_NB TO_N3_MID TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSW_P3 COLP TO_P3_B CELL3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSW_N3 COLN TO_N3_B CELL3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSW_DUMP3 VSS TRIM3 CELL3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends boas_trimdac
