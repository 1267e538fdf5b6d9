BOAS core for the channel model: capacitance that X integrates on, from two windows of opposite sign
* Everything that loads X in the channel is here (integration capacitor, latch input, catch, mirror and
* clamp drains, wire), so the slope of X against the current difference gives the model's c_int.
.include ip/boas_core.spice
VDD VDD 0 {vdd}
IBIAS VDD IBIAS 1u
VREFS VREFS 0 0.8
RVREF VREFS VREF 500
VRANGE RANGE 0 0
VTRIM4 TRIM4 0 {vdd}
VTRIM3 TRIM3 0 0
VTRIM2 TRIM2 0 0
VTRIM1 TRIM1 0 0
VTRIM0 TRIM0 0 0
VLATCH LATCH 0 0
* RST ends at 1 us, when the pedestals and the clamps have settled
VRSTS RSTS 0 PWL(0 {vdd} 1u {vdd} 1.0002u 0)
RRST RSTS RST 1k

* mid-scale columns, I_N 30 nA above I_P or below it
IP VDD COLP 495n
IN VDD COLN 525n
XCORE VDD 0 COLP COLN VREF IBIAS RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RST LATCH CMP boas_core
.ic v(xcore.x)=0.45 v(xcore.y)=0.45 v(xcore.vrst)=0.45 v(colp)=0.8 v(coln)=0.8

.control
save v(xcore.x) i(vdd)
tran 1n 1.5u
meas tran x_early find v(xcore.x) at=1.1u
meas tran x_late find v(xcore.x) at=1.5u
let slope = (x_late - x_early)/0.4u
echo "slope_plus = $&slope"
alter ip dc=525n
alter in dc=495n
tran 1n 1.5u
meas tran x_early find v(xcore.x) at=1.1u
meas tran x_late find v(xcore.x) at=1.5u
let slope = (x_late - x_early)/0.4u
echo "slope_minus = $&slope"
.endc
.end
