* Preset pins from the signed trim value in the vector found: sign (1 adds to COLN), then magnitude.
* A fragment of a .control block.
let sign = found ge 0
let mag = abs(found)
let b3 = floor(mag/8)
let b2 = floor((mag - 8*b3)/4)
let b1 = floor((mag - 8*b3 - 4*b2)/2)
let b0 = mag - 8*b3 - 4*b2 - 2*b1
let p4 = 1.8*sign
let p3 = 1.8*b3
let p2 = 1.8*b2
let p1 = 1.8*b1
let p0 = 1.8*b0
alter vp4 dc=$&p4
alter vp3 dc=$&p3
alter vp2 dc=$&p2
alter vp1 dc=$&p1
alter vp0 dc=$&p0
