* Bench stimulus: a bench's steps cosimulated through Verilator, column targets and results as voltages
* The deck, or the fragment that runs the steps, names the bench's library in the model STIM_LOGIC.
.subckt boas_stim CLK LOAD DOUT VALID RST_N RANGE TRIM_LO4 TRIM_LO3 TRIM_LO2 TRIM_LO1 TRIM_LO0
+ TRIM_HI4 TRIM_HI3 TRIM_HI2 TRIM_HI1 TRIM_HI0 TRIM_SEARCH THRESHOLD_SEARCH SIGN_CASES RSEL PRE4 PRE3 PRE2 PRE1 PRE0
+ CTRLP CTRLN RES_DONE RES_ERRORS RES_THRESHOLD RES_TRIM RES_DECISIONS RES_SIGN_CASES

* step selection, range and preset levels, 0 or 1.8 V
ASET [TRIM_SEARCH THRESHOLD_SEARCH SIGN_CASES RSEL PRE4 PRE3 PRE2 PRE1 PRE0] [TS HS SC RS P4 P3 P2 P1 P0] STIM_LEVEL
.model STIM_LEVEL adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)

* steps
ASTIM [CLK LOAD DOUT VALID TS HS SC RS P4 P3 P2 P1 P0]
+ [CP15 CP14 CP13 CP12 CP11 CP10 CP9 CP8 CP7 CP6 CP5 CP4 CP3 CP2 CP1 CP0
+ CN15 CN14 CN13 CN12 CN11 CN10 CN9 CN8 CN7 CN6 CN5 CN4 CN3 CN2 CN1 CN0
+ RST_N RANGE TRIM_LO4 TRIM_LO3 TRIM_LO2 TRIM_LO1 TRIM_LO0 TRIM_HI4 TRIM_HI3 TRIM_HI2 TRIM_HI1 TRIM_HI0
+ SCALE DONE E9 E8 E7 E6 E5 E4 E3 E2 E1 E0 K7 K6 K5 K4 K3 K2 K1 K0
+ T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 R4 R3 R2 R1 R0 N9 N8 N7 N6 N5 N4 N3 N2 N1 N0] STIM_LOGIC

* words as sums of weighted bits on real nodes
* A real node adds up its drivers, so each word costs one analog output instead of one a bit. Sixteen
* dac_bridge outputs a word made this deck several times slower.

AWORDP0 CP0 NULL WORDP STIM_BIT0
AWORDP1 CP1 NULL WORDP STIM_BIT1
AWORDP2 CP2 NULL WORDP STIM_BIT2
AWORDP3 CP3 NULL WORDP STIM_BIT3
AWORDP4 CP4 NULL WORDP STIM_BIT4
AWORDP5 CP5 NULL WORDP STIM_BIT5
AWORDP6 CP6 NULL WORDP STIM_BIT6
AWORDP7 CP7 NULL WORDP STIM_BIT7
AWORDP8 CP8 NULL WORDP STIM_BIT8
AWORDP9 CP9 NULL WORDP STIM_BIT9
AWORDP10 CP10 NULL WORDP STIM_BIT10
AWORDP11 CP11 NULL WORDP STIM_BIT11
AWORDP12 CP12 NULL WORDP STIM_BIT12
AWORDP13 CP13 NULL WORDP STIM_BIT13
AWORDP14 CP14 NULL WORDP STIM_BIT14
AWORDP15 CP15 NULL WORDP STIM_BIT15
AWORDN0 CN0 NULL WORDN STIM_BIT0
AWORDN1 CN1 NULL WORDN STIM_BIT1
AWORDN2 CN2 NULL WORDN STIM_BIT2
AWORDN3 CN3 NULL WORDN STIM_BIT3
AWORDN4 CN4 NULL WORDN STIM_BIT4
AWORDN5 CN5 NULL WORDN STIM_BIT5
AWORDN6 CN6 NULL WORDN STIM_BIT6
AWORDN7 CN7 NULL WORDN STIM_BIT7
AWORDN8 CN8 NULL WORDN STIM_BIT8
AWORDN9 CN9 NULL WORDN STIM_BIT9
AWORDN10 CN10 NULL WORDN STIM_BIT10
AWORDN11 CN11 NULL WORDN STIM_BIT11
AWORDN12 CN12 NULL WORDN STIM_BIT12
AWORDN13 CN13 NULL WORDN STIM_BIT13
AWORDN14 CN14 NULL WORDN STIM_BIT14
AWORDN15 CN15 NULL WORDN STIM_BIT15
AWORDE0 E0 NULL WORDE STIM_BIT0
AWORDE1 E1 NULL WORDE STIM_BIT1
AWORDE2 E2 NULL WORDE STIM_BIT2
AWORDE3 E3 NULL WORDE STIM_BIT3
AWORDE4 E4 NULL WORDE STIM_BIT4
AWORDE5 E5 NULL WORDE STIM_BIT5
AWORDE6 E6 NULL WORDE STIM_BIT6
AWORDE7 E7 NULL WORDE STIM_BIT7
AWORDE8 E8 NULL WORDE STIM_BIT8
AWORDE9 E9 NULL WORDE STIM_BIT9
AWORDT0 T0 NULL WORDT STIM_BIT0
AWORDT1 T1 NULL WORDT STIM_BIT1
AWORDT2 T2 NULL WORDT STIM_BIT2
AWORDT3 T3 NULL WORDT STIM_BIT3
AWORDT4 T4 NULL WORDT STIM_BIT4
AWORDT5 T5 NULL WORDT STIM_BIT5
AWORDT6 T6 NULL WORDT STIM_BIT6
AWORDT7 T7 NULL WORDT STIM_BIT7
AWORDT8 T8 NULL WORDT STIM_BIT8
AWORDT9 T9 NULL WORDT STIM_SIGN9
AWORDR0 R0 NULL WORDR STIM_BIT0
AWORDR1 R1 NULL WORDR STIM_BIT1
AWORDR2 R2 NULL WORDR STIM_BIT2
AWORDR3 R3 NULL WORDR STIM_BIT3
AWORDR4 R4 NULL WORDR STIM_SIGN4
AWORDC0 N0 NULL WORDC STIM_BIT0
AWORDC1 N1 NULL WORDC STIM_BIT1
AWORDC2 N2 NULL WORDC STIM_BIT2
AWORDC3 N3 NULL WORDC STIM_BIT3
AWORDC4 N4 NULL WORDC STIM_BIT4
AWORDC5 N5 NULL WORDC STIM_BIT5
AWORDC6 N6 NULL WORDC STIM_BIT6
AWORDC7 N7 NULL WORDC STIM_BIT7
AWORDC8 N8 NULL WORDC STIM_BIT8
AWORDC9 N9 NULL WORDC STIM_BIT9
ADONEW DONE NULL WORDD STIM_BIT0
AWORDK0 K0 NULL WORDK STIM_BIT0
AWORDK1 K1 NULL WORDK STIM_BIT1
AWORDK2 K2 NULL WORDK STIM_BIT2
AWORDK3 K3 NULL WORDK STIM_BIT3
AWORDK4 K4 NULL WORDK STIM_BIT4
AWORDK5 K5 NULL WORDK STIM_BIT5
AWORDK6 K6 NULL WORDK STIM_BIT6
AWORDK7 K7 NULL WORDK STIM_BIT7
.model STIM_BIT0 d_to_real(zero=0 one=1 delay=1p)
.model STIM_BIT1 d_to_real(zero=0 one=2 delay=1p)
.model STIM_BIT2 d_to_real(zero=0 one=4 delay=1p)
.model STIM_BIT3 d_to_real(zero=0 one=8 delay=1p)
.model STIM_BIT4 d_to_real(zero=0 one=16 delay=1p)
.model STIM_BIT5 d_to_real(zero=0 one=32 delay=1p)
.model STIM_BIT6 d_to_real(zero=0 one=64 delay=1p)
.model STIM_BIT7 d_to_real(zero=0 one=128 delay=1p)
.model STIM_BIT8 d_to_real(zero=0 one=256 delay=1p)
.model STIM_BIT9 d_to_real(zero=0 one=512 delay=1p)
.model STIM_BIT10 d_to_real(zero=0 one=1024 delay=1p)
.model STIM_BIT11 d_to_real(zero=0 one=2048 delay=1p)
.model STIM_BIT12 d_to_real(zero=0 one=4096 delay=1p)
.model STIM_BIT13 d_to_real(zero=0 one=8192 delay=1p)
.model STIM_BIT14 d_to_real(zero=0 one=16384 delay=1p)
.model STIM_BIT15 d_to_real(zero=0 one=32768 delay=1p)
.model STIM_SIGN9 d_to_real(zero=0 one=-512 delay=1p)
.model STIM_SIGN4 d_to_real(zero=0 one=-16 delay=1p)

* words as voltages, 1 V a unit
AVP WORDP CODEP STIM_VOLT
AVN WORDN CODEN STIM_VOLT
AVD WORDD RES_DONE STIM_VOLT
AVE WORDE RES_ERRORS STIM_VOLT
AVT WORDT RES_THRESHOLD STIM_VOLT
AVR WORDR RES_TRIM STIM_VOLT
AVC WORDC RES_DECISIONS STIM_VOLT
AVK WORDK RES_SIGN_CASES STIM_VOLT
.model STIM_VOLT real_to_v(gain=1 transition_time=0.2n)
ASCALE [SCALE] [VSCALE] STIM_SCALE
.model STIM_SCALE dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=1f t_rise=0.2n t_fall=0.2n)

* column targets, 1 V per uA: a code is 0.25 nA in the low range and 2.5 nA in the high range
BCTRLP CTRLP 0 V=V(CODEP)*(0.25m + 2.25m*V(VSCALE))
BCTRLN CTRLN 0 V=V(CODEN)*(0.25m + 2.25m*V(VSCALE))
.ends boas_stim
