* Power-up rig: the channel test rig with its reference and bias current rising with the supply from 0, and no
* initial levels, so that a transient starts from the circuit's zero state. Needs the parameter t_ramp.
.subckt boas_rig VDD VCOL TRIM_SEARCH THRESHOLD_SEARCH SIGN_CASES RSEL PRE4 PRE3 PRE2 PRE1 PRE0
+ LOADA RES_DONE RES_ERRORS RES_THRESHOLD RES_TRIM RES_DECISIONS RES_SIGN_CASES

* chip reference, 0 to 0.8 V, and bias current, 0 to 1 uA, over the supply's ramp
VREFS VREFS 0 PWL(0 0 {t_ramp} 0.8)
IBIAS VDD IBIAS PWL(0 0 {t_ramp} 1u)
.include bench/lib/rig_body.sp

* RST_N as an analog level, so that the deck can time the release
ARSTN [RST_N] [RST_NA] DACLOAD
.ends boas_rig
