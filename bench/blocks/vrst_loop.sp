BOAS VRST buffer loop gain, both ranges, idle and with the average reset current of a full-scale run
VDD VDD 0 {vdd}
VREFS VREFS 0 0.8
RVREF VREFS VREF 500
CVREF VREF 0 1p
IBIAS VDD IBIAS 1u
VRANGE RANGE 0 0
XBIAS VDD 0 IBIAS RANGE VBP VBTAIL VBPEDL VBPEDH VRST SENSE VREF VGH VGL boas_bias
CWVRST VRST 0 10f

* series injection at the buffer's sense input
VINJ SENSE VRST DC 0 AC 1

* A run of full-scale conversions returns about 0.5 pC a reset, 5 uA in the high range and 0.5 uA in the
* low range, so each range is also judged with a little more than that into and out of VRST.
ILOAD VRST 0 DC 0

.control
set pm_worst = 999
set all_valid = 1
foreach range_v 0 1.8
  alter vrange dc=$range_v
  if $range_v = 0
    set loads = ( -0.6u 0 0.6u )
  else
    set loads = ( -6u 0 6u )
  end
  foreach load $loads
    alter iload dc=$load
    ac dec 20 100 1g
    let loop_t = -v(vrst)/v(sense)
.include bench/lib/loop_margin.sp
    if pm_valid gt 0.5
      echo "range $range_v V, $load A out of VRST: phase margin $&pm_deg deg, unity gain at $&ugf_hz Hz"
      if pm_deg lt $pm_worst
        set pm_worst = $&pm_deg
      end
    else
      echo "range $range_v V, $load A out of VRST: no valid unity-gain crossing"
      set all_valid = 0
    end
  end
end
if $all_valid gt 0.5
  echo "pm_deg = $pm_worst"
else
  echo "a loop did not regulate, no figure"
end
.endc
.end
