* Deck-level sources of every channel bench: supplies, stimulus mode and preset, temperature probe
VDD VDD 0 {vdd}
VCOL VCOL 0 {vdd}
VM2 MODE2 0 0
VM1 MODE1 0 0
VM0 MODE0 0 0
VRSEL RSEL 0 0
VP4 PRE4 0 0
VP3 PRE3 0 0
VP2 PRE2 0 0
VP1 PRE1 0 0
VP0 PRE0 0 0
BTEMP TSENSE 0 V=temper
XRIG VDD VCOL MODE2 MODE1 MODE0 RSEL PRE4 PRE3 PRE2 PRE1 PRE0
+ LOADA RES_DONE RES_ERR RES_THR RES_TRIM RES_NCONV RES_CASES boas_rig
