* Loop gain of each clamp at each current of ctrl_list (1 V per uA). Needs: range_v, ctrl_list.
* With loop_curves set, each curve is also written to loop_clampSIDE_uaCURRENT.txt.
.control
alter vrange dc=$range_v
set pm_worst = 999
set all_valid = 1
foreach ctrl $ctrl_list
  alter vctrlp dc=$ctrl
  alter vctrln dc=$ctrl
  foreach side 1 2
    if $side = 1
      alter vinjp ac=1
      alter vinjn ac=0
    else
      alter vinjp ac=0
      alter vinjn ac=1
    end
    ac dec 20 1k 10g
    if $side = 1
      let loop_t = -v(colp)/v(sensep)
    else
      let loop_t = -v(coln)/v(sensen)
    end
.include bench/lib/loop_margin.sp
    * the curve for the datasheet, in the run folder, when the deck sets loop_curves
    * A variable's name runs to the next $ or blank, so the separators are variables too.
    if $?loop_curves
      let loop_db = db(loop_t)
      let loop_phase_deg = 180/pi*cph(loop_t)
      set curve_sep = _ua
      set curve_end = .txt
      wrdata loop_clamp$side$curve_sep$ctrl$curve_end loop_db loop_phase_deg
    end
    if pm_valid gt 0.5
      echo "clamp $side (1 P, 2 N) at $ctrl uA: phase margin $&pm_deg deg, unity gain at $&ugf_hz Hz"
      if pm_deg lt $pm_worst
        set pm_worst = $&pm_deg
      end
    else
      echo "clamp $side (1 P, 2 N) at $ctrl uA: no valid unity-gain crossing"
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
