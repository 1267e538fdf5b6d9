* Deck-level sources of the power-up benches: VDD and VCOL rise from 0 to the row's supply in t_ramp, then the
* rig with its stimulus selection sources
.param t_ramp = 20n
VDD VDD 0 PWL(0 0 {t_ramp} {vdd})
VCOL VCOL 0 PWL(0 0 {t_ramp} {vdd})
.include bench/lib/selection.sp
