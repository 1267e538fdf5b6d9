BOAS trim DAC block test
* Run from the project root: ngspice -b tests/blocks/trimdac.sp
* This deck runs at tt, 1.8 V, 27 C. It first runs copies of itself at ss (1.62 V, 0 C) and
* ff (1.98 V, 70 C), made by sed from the marked lines, so their lines print first.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ip/boas_trimdac.spice

* supplies, the block's own VDD apart from the bias references
VDD VDD 0 1.8
VDDREF VDDREF 0 1.8

* shared bias as boas_bias makes it
IBN 0 VBN 1u
XBN VBN VBN 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
IBP VBP 0 1u
XBP VBP VBP VDDREF VDDREF sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* columns held at VREF by the clamps
VCOLP COLP 0 0.8
VCOLN COLN 0 0.8

* code drive
* CODE (0 to 31, TRIM4 as bit 4) sets the bits in the DC sweeps. In the transient the
* SEQ sources step through the sequence below with 0.2 ns edges, and CODE stays at 0.
* SEQ_ON at 0 holds the DC code in a transient.
* Sequence, one code every 600 ns from 100 ns: +15 -15 +7 +8 -8 -7 +1 0.
VCODE CODE 0 0
VSEQ_ON SEQ_ON 0 1
VSEQ4 SEQ4 0 PWL(0 0 0.7u 0 0.7002u 1 1.3u 1 1.3002u 0 2.5u 0 2.5002u 1 3.7u 1 3.7002u 0)
VSEQ3 SEQ3 0 PWL(0 0 0.1u 0 0.1002u 1 1.3u 1 1.3002u 0 1.9u 0 1.9002u 1 3.1u 1 3.1002u 0)
VSEQ2 SEQ2 0 PWL(0 0 0.1u 0 0.1002u 1 1.9u 1 1.9002u 0 3.1u 0 3.1002u 1 3.7u 1 3.7002u 0)
VSEQ1 SEQ1 0 PWL(0 0 0.1u 0 0.1002u 1 1.9u 1 1.9002u 0 3.1u 0 3.1002u 1 3.7u 1 3.7002u 0)
VSEQ0 SEQ0 0 PWL(0 0 0.1u 0 0.1002u 1 1.9u 1 1.9002u 0 3.1u 0 3.1002u 1 4.3u 1 4.3002u 0)
BDRIVE4 DRIVE4 0 V = v(VDD)*(v(SEQ4)*v(SEQ_ON) + floor(v(CODE)/16 + 0.01) - 2*floor(v(CODE)/32 + 0.01))
BDRIVE3 DRIVE3 0 V = v(VDD)*(v(SEQ3)*v(SEQ_ON) + floor(v(CODE)/8 + 0.01) - 2*floor(v(CODE)/16 + 0.01))
BDRIVE2 DRIVE2 0 V = v(VDD)*(v(SEQ2)*v(SEQ_ON) + floor(v(CODE)/4 + 0.01) - 2*floor(v(CODE)/8 + 0.01))
BDRIVE1 DRIVE1 0 V = v(VDD)*(v(SEQ1)*v(SEQ_ON) + floor(v(CODE)/2 + 0.01) - 2*floor(v(CODE)/4 + 0.01))
BDRIVE0 DRIVE0 0 V = v(VDD)*(v(SEQ0)*v(SEQ_ON) + floor(v(CODE) + 0.01) - 2*floor(v(CODE)/2 + 0.01))
RTRIM4 DRIVE4 TRIM4 1k
RTRIM3 DRIVE3 TRIM3 1k
RTRIM2 DRIVE2 TRIM2 1k
RTRIM1 DRIVE1 TRIM1 1k
RTRIM0 DRIVE0 TRIM0 1k

* range pin through the sequencer's series resistor
VRANGE RANGE_DRIVE RANGE_STEP 0
VRANGE_STEP RANGE_STEP 0 PULSE(0 0 1 0.2n 0.2n 1 2)
RRANGE RANGE_DRIVE RANGE 1k

XDAC VDD 0 COLP COLN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE VBN VBP boas_trimdac

* Trapezoidal integration rings in the currents of the ideal column sources, so gear is used.
.option method=gear

.control
set num_threads=1

* corner marks (rewritten by sed for the ss and ff copies)
set corner = tt
set supply = 1.8
set celsius = 27
set parent = 1

* The shell line must avoid quotes and redirections, which the control language eats.
* Each copy ends with a completion check, so a copy that stops early is seen as one.
if $parent eq 1
  shell sed -e /sky130.lib.spice/s/tt/ss/ -e /^set.corner/s/tt/ss/ -e /^set.supply/s/1.8/1.62/ -e /^set.celsius/s/27/0/ -e /^set.parent/s/1/0/ tests/blocks/trimdac.sp | ngspice -b | grep -e :.PASS -e :.FAIL -e .=. || echo trimdac_corner_ss: FAIL the ss copy printed no results
  shell sed -e /sky130.lib.spice/s/tt/ff/ -e /^set.corner/s/tt/ff/ -e /^set.supply/s/1.8/1.98/ -e /^set.celsius/s/27/70/ -e /^set.parent/s/1/0/ tests/blocks/trimdac.sp | ngspice -b | grep -e :.PASS -e :.FAIL -e .=. || echo trimdac_corner_ff: FAIL the ff copy printed no results
end

* Each check prints NAME: PASS or NAME: FAIL and the figure, and a missing or failed
* measurement prints FAIL.
* A code is within half an LSB of code x LSB, the LSB within 20% of 4 nA or 40 nA, every
* step of the signed transfer above half an LSB, and the LSB within 20% of its 27 C, 1.8 V
* value at every corner of supply and temperature.

* codes at this corner's own supply and temperature, both ranges
option temp = $celsius
alter VDD dc = $supply
alter VDDREF dc = $supply
foreach range 0 1
  if $range eq 0
    set name = low
    set lsb_nominal = 4e-9
    set static_limit = 0.3e-6
  else
    set name = high
    set lsb_nominal = 40e-9
    set static_limit = 1e-6
  end
  let range_v = $range*$supply
  alter VRANGE dc = $&range_v
  dc VCODE 0 31 1
  echo
  set dc_plot = $curplot
  let ip = i(VCOLP)
  let in = i(VCOLN)
  let lsb_p = ip[15]/15
  let lsb_n = in[31]/15
  let lsb = (lsb_p + lsb_n)/2
  let magnitude = v(CODE) - 16*(v(CODE) gt 15.5)
  let expected_p = lsb*magnitude*(v(CODE) lt 15.5)
  let expected_n = lsb*magnitude*(v(CODE) gt 15.5)
  let code_error = vecmax(abs(ip - expected_p) + abs(in - expected_n))/lsb
  let steps_p = ip[1,15] - ip[0,14]
  let steps_n = in[17,31] - in[16,30]
  let step_min = vecmin(steps_p)
  if vecmin(steps_n) lt step_min
    let step_min = vecmin(steps_n)
  end
  let step_min = step_min/lsb
  let static_current = vecmax(-i(VDD) - ip - in)
  let lsb_na = lsb*1e9
  let static_na = static_current*1e9
  let full_scale = ip[15]
  if $range eq 0
    set lsb_low = "$&lsb"
    set full_scale_low = "$&full_scale"
  else
    set lsb_high = "$&lsb"
    set full_scale_high = "$&full_scale"
  end
  echo lsb_{$name}_na_{$corner} = $&lsb_na
  echo code_error_{$name}_lsb_{$corner} = $&code_error
  echo step_min_{$name}_lsb_{$corner} = $&step_min
  echo static_{$name}_na_{$corner} = $&static_na
  let lsb_ok = (lsb gt 0.8*$lsb_nominal) & (lsb lt 1.2*$lsb_nominal)
  if lsb_ok & (code_error lt 0.5)
    echo trimdac_code_currents_{$name}_{$corner}: PASS
  else
    echo trimdac_code_currents_{$name}_{$corner}: FAIL LSB $&lsb_na nA, worst code off by $&code_error LSB
  end
  if step_min gt 0.5
    echo trimdac_monotonic_{$name}_{$corner}: PASS
  else
    echo trimdac_monotonic_{$name}_{$corner}: FAIL smallest step $&step_min LSB
  end
  if static_current lt $static_limit
    echo trimdac_static_current_{$name}_{$corner}: PASS
  else
    echo trimdac_static_current_{$name}_{$corner}: FAIL $&static_na nA
  end

  * code changes: settling to a quarter LSB of the DC value of each new code
  if $range eq 0
    set settle_limit = 300e-9
    set step_max = 1e-9
    set lsb_value = $lsb_low
  else
    set settle_limit = 30e-9
    set step_max = 0.2e-9
    set lsb_value = $lsb_high
  end
  tran $step_max 4.9e-6
  echo
  let ip_t = i(VCOLP)
  let in_t = i(VCOLN)
  let tolerance = 0.25*$lsb_value
  let settle_worst = 1
  let edge = 0
  let edges_done = 0
  foreach index 15 31 7 8 24 23 1 0
    let t_edge = 100e-9 + edge*600e-9
    let final_p = {$dc_plot}.i(VCOLP)[$index]
    let final_n = {$dc_plot}.i(VCOLN)[$index]
    let inside = (time gt t_edge) & (time lt t_edge + 590e-9)
    let wrong = (abs(ip_t - final_p) gt tolerance) | (abs(in_t - final_n) gt tolerance)
    let settle = vecmax(time*inside*wrong) - t_edge
    if edge eq 0
      let settle_worst = settle
    end
    if settle gt settle_worst
      let settle_worst = settle
    end
    let edges_done = edges_done + (settle gt -1)
    let edge = edge + 1
  end
  let settle_ns = settle_worst*1e9
  echo settle_{$name}_ns_{$corner} = $&settle_ns
  if (settle_worst lt $settle_limit) & (edges_done eq 8)
    echo trimdac_settling_{$name}_{$corner}: PASS
  else
    echo trimdac_settling_{$name}_{$corner}: FAIL $&settle_ns ns
  end
end

* RANGE changes at code +15, for the record: time to a quarter LSB of the new range's value
alter VRANGE dc = 0
let range_step = $supply
alter @VRANGE_STEP[pulse] = [ 0 $&range_step 100e-9 0.2e-9 0.2e-9 3e-6 10e-6 ]
alter VCODE dc = 15
alter VSEQ_ON dc = 0
tran 1e-9 6.1e-6
echo
let ip_t = i(VCOLP)
let inside = (time gt 100e-9) & (time lt 3.1e-6)
let wrong = abs(ip_t - $full_scale_high) gt 0.25*$lsb_high
let settle_to_high = (vecmax(time*inside*wrong) - 100e-9)*1e9
let inside = time gt 3.1e-6
let wrong = abs(ip_t - $full_scale_low) gt 0.25*$lsb_low
let settle_to_low = (vecmax(time*inside*wrong) - 3.1e-6)*1e9
echo range_settle_to_high_ns_{$corner} = $&settle_to_high
echo range_settle_to_low_ns_{$corner} = $&settle_to_low
alter @VRANGE_STEP[pulse] = [ 0 0 1 0.2e-9 0.2e-9 1 2 ]
alter VCODE dc = 0
alter VSEQ_ON dc = 1

* LSB over supply and temperature, both ranges
foreach range 0 1
  if $range eq 0
    set name = low
  else
    set name = high
  end

  * the code is found at 27 C and 1.8 V, so that LSB is the reference
  option temp = 27
  alter VDD dc = 1.8
  alter VDDREF dc = 1.8
  let range_v = $range*1.8
  alter VRANGE dc = $&range_v
  dc VCODE 0 31 1
  echo
  let lsb_reference = (i(VCOLP)[15] + i(VCOLN)[31])/30
  set lsb_reference = "$&lsb_reference"

  set drift_low = 1000
  set drift_high = -1000
  set step_worst = 100
  set conditions = 0
  foreach celsius_here 0 27 70
    foreach supply_here 1.62 1.8 1.98
      option temp = $celsius_here
      alter VDD dc = $supply_here
      alter VDDREF dc = $supply_here
      let range_v = $range*$supply_here
      alter VRANGE dc = $&range_v
      dc VCODE 0 31 1
      echo
      let ip = i(VCOLP)
      let in = i(VCOLN)
      let lsb_here = (ip[15] + in[31])/30
      let drift = (lsb_here/$lsb_reference - 1)*100
      if drift lt $drift_low
        set drift_low = "$&drift"
      end
      if drift gt $drift_high
        set drift_high = "$&drift"
      end
      if abs(drift) lt 1000
        let count = $conditions + 1
        set conditions = "$&count"
      end
      let steps_p = ip[1,15] - ip[0,14]
      let steps_n = in[17,31] - in[16,30]
      let step_min = vecmin(steps_p)/lsb_here
      if vecmin(steps_n)/lsb_here lt step_min
        let step_min = vecmin(steps_n)/lsb_here
      end
      if step_min lt $step_worst
        set step_worst = "$&step_min"
      end
    end
  end
  echo lsb_drift_min_{$name}_pct_{$corner} = $drift_low
  echo lsb_drift_max_{$name}_pct_{$corner} = $drift_high
  echo step_min_over_supply_temp_{$name}_lsb_{$corner} = $step_worst
  let drift_ok = ($drift_low gt -20) & ($drift_high lt 20) & ($conditions eq 9)
  if drift_ok
    echo trimdac_lsb_over_supply_temp_{$name}_{$corner}: PASS
  else
    echo trimdac_lsb_over_supply_temp_{$name}_{$corner}: FAIL $drift_low to $drift_high %
  end
  let monotonic_ok = ($step_worst gt 0.5) & ($conditions eq 9)
  if monotonic_ok
    echo trimdac_monotonic_over_supply_temp_{$name}_{$corner}: PASS
  else
    echo trimdac_monotonic_over_supply_temp_{$name}_{$corner}: FAIL smallest step $step_worst LSB
  end
end
echo trimdac_corner_complete_{$corner}: PASS
.endc

.end
