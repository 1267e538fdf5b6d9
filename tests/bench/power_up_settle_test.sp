Known answers of the power-up release and settling figures, lines settling from above and from below
* the ramps end at 20 ns; RST_N crosses 0.5 at 10.001 us
VRN RSTN 0 PWL(0 0 10u 0 10.002u 1)
* RST_N that never rises
VRNLOW RSTNLOW 0 0
* pedestal from above: 0.62 V at 5 us to 0.60 V at 7 us, more than 1 mV above 0.60 V until 6.9 us
VPED PED 0 PWL(0 0 20n 1.8 5u 0.62 7u 0.6 12u 0.6)
* VRST from below: 0.40 V at 1 us to 0.45 V at 3 us, more than 1 mV below 0.45 V until 2.96 us
VVRST VRST 0 PWL(0 0 20n 0 1u 0.4 3u 0.45 12u 0.45)
* VRST with a second excursion, 0.45 to 0.46 V and back between 4.9 and 5.1 us: away until 5.09 us
VVRST2 VRST2 0 PWL(0 0 20n 0 1u 0.4 3u 0.45 4.9u 0.45 5u 0.46 5.1u 0.45 12u 0.45)
.control
tran 10n 12u
set ramp = 20n
let ped_v = v(ped)
let vrst_v = v(vrst)

let rst_n_v = v(rstn)
.include bench/lib/power_up_settle.sp
let expected = (abs(release_us - 9.981) lt 1e-3) & (abs(ped_settle_us - 6.88) lt 0.02) & (abs(vrst_settle_us - 2.94) lt 0.02)
if (settle_valid gt 0.5) & expected
  echo "power_up_settle from above and below: PASS"
else
  echo "power_up_settle from above and below: FAIL release $&release_us us, pedestal $&ped_settle_us us, VRST $&vrst_settle_us us, expected 9.981, 6.88 and 2.94"
end

* the lines swapped between the two figures
let ped_v = v(vrst)
let vrst_v = v(ped)
.include bench/lib/power_up_settle.sp
let expected = (abs(ped_settle_us - 2.94) lt 0.02) & (abs(vrst_settle_us - 6.88) lt 0.02)
if (settle_valid gt 0.5) & expected
  echo "power_up_settle lines swapped: PASS"
else
  echo "power_up_settle lines swapped: FAIL pedestal $&ped_settle_us us, VRST $&vrst_settle_us us, expected 2.94 and 6.88"
end

* the last excursion counts, not the first
let ped_v = v(ped)
let vrst_v = v(vrst2)
.include bench/lib/power_up_settle.sp
if (settle_valid gt 0.5) & (abs(vrst_settle_us - 5.07) lt 0.02)
  echo "power_up_settle last excursion: PASS"
else
  echo "power_up_settle last excursion: FAIL VRST $&vrst_settle_us us, expected 5.07"
end

* refused: RST_N that never rises, a release before the ramp's end, a missing line
let vrst_v = v(vrst)
let rst_n_v = v(rstnlow)
.include bench/lib/power_up_settle.sp
if settle_valid lt 0.5
  echo "power_up_settle no release refused: PASS"
else
  echo "power_up_settle no release refused: FAIL release $&release_us us"
end
let rst_n_v = v(rstn)
set ramp = 11u
.include bench/lib/power_up_settle.sp
if settle_valid lt 0.5
  echo "power_up_settle release before the ramp's end refused: PASS"
else
  echo "power_up_settle release before the ramp's end refused: FAIL release $&release_us us"
end
set ramp = 20n
unlet ped_v
.include bench/lib/power_up_settle.sp
if settle_valid lt 0.5
  echo "power_up_settle missing line refused: PASS"
else
  echo "power_up_settle missing line refused: FAIL"
end
.endc
.end
