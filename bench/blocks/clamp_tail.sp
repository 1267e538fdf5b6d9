BOAS clamp OTA tail headroom, both clamps over both ranges and each range's column currents
VDD VDD 0 {vdd}

* chip reference and bias current, as the channel gets them
VREFS VREFS 0 0.8
RVREF VREFS VREF 500
IBIAS VDD IBIAS 1u
VRANGE RANGE 0 0
XBIAS VDD 0 IBIAS RANGE VBP VBTAIL VBPEDL VBPEDH VRST VRST VREF VGH VGL boas_bias

* columns feed the clamps, SPAN from 0.02 to 1 of the range's full scale; D and X sit at the reset level
VSPAN SPAN 0 0.02
BCOLP VDD COLP I = V(SPAN)*(V(RANGE) > 0.5*V(VDD) ? 10u : 1u)
BCOLN VDD COLN I = V(SPAN)*(V(RANGE) > 0.5*V(VDD) ? 10u : 1u)
VD D 0 0.45
VX X 0 0.45
XCLP VDD 0 COLP COLP D VREF VBTAIL VBPEDL VBPEDH boas_clamp
XCLN VDD 0 COLN COLN X VREF VBTAIL VBPEDL VBPEDH boas_clamp

.control
op
let supply = v(vdd)
set supply = "$&supply"
save vdd xclp.tail xcln.tail @m.xclp.xtail.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xcln.xtail.msky130_fd_pr__pfet_01v8[vdsat]
dc vspan 0.02 1 0.0245 vrange 0 $supply $supply

let tail_worst = 1e9
let tail_refused = 0
let tail_vds = v(vdd) - v(xclp.tail)
let tail_vdsat = @m.xclp.xtail.msky130_fd_pr__pfet_01v8[vdsat]
.include bench/blocks/clamp_tail_check.sp
let tail_vds = v(vdd) - v(xcln.tail)
let tail_vdsat = @m.xcln.xtail.msky130_fd_pr__pfet_01v8[vdsat]
.include bench/blocks/clamp_tail_check.sp

if (tail_refused eq 0) & (tail_worst lt 1e8)
  let tail_margin = 1000*tail_worst
  echo "tail_margin_mv = $&tail_margin"
else
  echo "$&tail_refused clamp sweeps gave no tail figure, no headroom figure"
end
.endc
.end
