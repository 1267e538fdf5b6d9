* Phase margin of the loop gain vector loop_t (complex, positive real at low frequency for
* negative feedback). Leaves pm_deg and pm_valid, which is 0 when the low-frequency gain is not
* above 0 dB, when it is not negative feedback there, or when the gain never falls through 0 dB.
let loop_db = db(loop_t)
let loop_ph = 180/pi*cph(loop_t)
let pm_valid = 0
let pm_deg = -999
if loop_db[0] gt 0
  if abs(loop_ph[0]) lt 120
    if vecmin(loop_db) lt 0
      meas ac ugf_hz when loop_db=0 fall=1
      meas ac ph_at_ugf find loop_ph at=ugf_hz
      let pm_deg = 180 + ph_at_ugf
      let pm_valid = 1
    end
  end
end
