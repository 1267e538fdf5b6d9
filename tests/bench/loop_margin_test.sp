Known answers of the phase margin measurement on ideal loops
* loop gain L = 1000/(1 + 1000 s/wi) * 1/(1 + s/wp), wp = 2*pi*1 MHz; the margin is 90 - atan(wu/wp) with
* wu/wp = 0.786 for wi = wp (51.8 deg) and 0.2428 for wi = wp/4 (76.4 deg)
.param gm1 = {2*3.14159265*1e6*1e-12}
VIN IN 0 DC 0 AC 1
* wi = wp
G1 0 A1 IN 0 {gm1}
C1 A1 0 1p
R1 A1 0 {1000/gm1}
E1 B1 0 A1 0 1
R2 B1 O1 1k
C2 O1 0 {1/(2*3.14159265*1e6*1e3)}
* wi = wp/4
G2 0 A2 IN 0 {gm1/4}
C3 A2 0 1p
R3 A2 0 {4000/gm1}
E2 B2 0 A2 0 1
R4 B2 O2 1k
C4 O2 0 {1/(2*3.14159265*1e6*1e3)}
* below 0 dB everywhere
E3 O3 0 IN 0 0.5
* positive feedback, the sign swapped
E4 O4 0 O1 0 -1
.control
ac dec 50 0.1 1g
let loop_t = v(o1)/v(in)
.include bench/lib/loop_margin.sp
let err = abs(pm_deg - 51.83)
if err lt 1
  echo "loop_margin wi=wp: PASS"
else
  echo "loop_margin wi=wp: FAIL $&pm_deg deg, expected 51.8"
end
let loop_t = v(o2)/v(in)
.include bench/lib/loop_margin.sp
let err = abs(pm_deg - 76.35)
if err lt 1
  echo "loop_margin wi=wp/4: PASS"
else
  echo "loop_margin wi=wp/4: FAIL $&pm_deg deg, expected 76.4"
end
let loop_t = v(o3)/v(in)
.include bench/lib/loop_margin.sp
if pm_valid lt 0.5
  echo "loop_margin below 0 dB refused: PASS"
else
  echo "loop_margin below 0 dB refused: FAIL gave $&pm_deg deg"
end
let loop_t = v(o4)/v(in)
.include bench/lib/loop_margin.sp
if pm_valid lt 0.5
  echo "loop_margin positive feedback refused: PASS"
else
  echo "loop_margin positive feedback refused: FAIL gave $&pm_deg deg"
end
.endc
.end
