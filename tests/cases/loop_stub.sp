* Ideal stand-in for the clamp loop fixture: two loops whose unity-gain frequency follows the
* control voltages, clamp P rising with CTRLP and clamp N falling with CTRLN
.param gm1 = {2*3.14159265*1e6*1e-12}
VRANGE RANGE 0 0
VCTRLP CTRLP 0 0.25
VCTRLN CTRLN 0 0.25
VINJP SENSEP COLP DC 0 AC 0
VINJN SENSEN COLN DC 0 AC 0
BGP 0 AP I = gm1*V(CTRLP)*V(SENSEP)
CAP AP 0 1p
RAP AP 0 1g
EBP BP 0 AP 0 1
RBP BP OP 1k
CBP OP 0 {1/(2*3.14159265*1e6*1e3)}
EOP COLP 0 OP 0 -1
BGN 0 AN I = gm1*(1.25 - V(CTRLN))*V(SENSEN)
CAN AN 0 1p
RAN AN 0 1g
EBN BN 0 AN 0 1
RBN BN ON 1k
CBN ON 0 {1/(2*3.14159265*1e6*1e3)}
EON COLN 0 ON 0 -1
