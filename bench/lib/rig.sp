* Test rig: the BOAS channel between two array columns, with its clock, references and stimulus
* The deck owns the supplies (VDD, VCOL) and the step selection, range and preset levels of the stimulus.
.subckt boas_rig VDD VCOL TRIM_SEARCH THRESHOLD_SEARCH SIGN_CASES RSEL PRE4 PRE3 PRE2 PRE1 PRE0
+ LOADA RES_DONE RES_ERRORS RES_THRESHOLD RES_TRIM RES_DECISIONS RES_SIGN_CASES

* chip reference, 0.8 V, and the 1 uA bias current, counted in the channel's power through VDD
VREFS VREFS 0 0.8
IBIAS VDD IBIAS 1u
.include bench/lib/rig_body.sp

* The operating point has other solutions than the one the circuit powers up into: X, Y and VRST
* near 1 V with the reset switches off (ss, 27 C), or a column clamp out of regulation with its column
* near 1.7 V (ff, 70 C, one mismatch sample). A nodeset did not move them, so each analysis starts with
* X, Y and VRST at the reset level and both columns at VREF.
.ic v(xchan.xcore.x)=0.45 v(xchan.xcore.y)=0.45 v(xchan.xcore.vrst)=0.45 v(colp)=0.8 v(coln)=0.8
.ends boas_rig
