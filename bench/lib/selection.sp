* Stimulus step selection, range and preset sources, temperature probe and the rig, at deck level
* The deck owns the supplies VDD and VCOL.
VTRIM_SEARCH TRIM_SEARCH 0 0
VTHRESHOLD_SEARCH THRESHOLD_SEARCH 0 0
VSIGN_CASES SIGN_CASES 0 0
VRSEL RSEL 0 0
VP4 PRE4 0 0
VP3 PRE3 0 0
VP2 PRE2 0 0
VP1 PRE1 0 0
VP0 PRE0 0 0
BTEMP TSENSE 0 V=temper
XRIG VDD VCOL TRIM_SEARCH THRESHOLD_SEARCH SIGN_CASES RSEL PRE4 PRE3 PRE2 PRE1 PRE0
+ LOADA RES_DONE RES_ERRORS RES_THRESHOLD RES_TRIM RES_DECISIONS RES_SIGN_CASES boas_rig
