* Body of the channel test rig, inside its subcircuit: the reference's output, clock, columns, channel and
* stimulus. The rig around it owns the reference source VREFS and the bias current source IBIAS.

* the reference's 500 Ohm output
RVREF VREFS VREF 500
CVREF VREF 0 1p

* 100 MHz clock
* It feeds only the sequencer's digital model, so it is a digital oscillator: an analog clock
* source put four breakpoints in every period and made the channel benches four times slower.
VCLKC CLKC 0 1
ACLK CLKC CLK OSC100
.model OSC100 d_osc(cntl_array=[0 2] freq_array=[100e6 100e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1p fall_delay=1p)

* columns, currents measured through 0 V sources
XCOLP COLPA VCOL CTRLP boas_column
XCOLN COLNA VCOL CTRLN boas_column
VMP COLPA COLP 0
VMN COLNA COLN 0

XCHAN VDD 0 COLP COLN VREF IBIAS CLK RST_N RANGE TLO4 TLO3 TLO2 TLO1 TLO0 THI4 THI3 THI2 THI1 THI0
+ DOUT VALID LOAD boas_channel

XSTIM CLK LOAD DOUT VALID RST_N RANGE TLO4 TLO3 TLO2 TLO1 TLO0 THI4 THI3 THI2 THI1 THI0
+ TRIM_SEARCH THRESHOLD_SEARCH SIGN_CASES RSEL PRE4 PRE3 PRE2 PRE1 PRE0 CTRLP CTRLN
+ RES_DONE RES_ERRORS RES_THRESHOLD RES_TRIM RES_DECISIONS RES_SIGN_CASES boas_stim

* load as an analog level for window measurements
ALOAD [LOAD] [LOADA] DACLOAD
.model DACLOAD dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=0.2n t_fall=0.2n)
