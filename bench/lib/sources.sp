* Deck-level sources of every channel bench: supplies, then the rig with its stimulus selection sources
VDD VDD 0 {vdd}
VCOL VCOL 0 {vdd}
.include bench/lib/selection.sp
