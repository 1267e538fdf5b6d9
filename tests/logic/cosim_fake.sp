BOAS cosimulation test: channel on an ideal comparator core, the offset bench's trim search and threshold search
.include tests/cases/fake_core.spice
.include bench/lib/channel.sp
.include bench/lib/stim.sp

VDD VDD 0 1.8
VREF VREF 0 0.8
IBIAS VDD IBIAS 1u

* 100 MHz clock with 0.2 ns edges
VCLK CLKA 0 PULSE(0 1.8 2n 0.2n 0.2n 4.8n 10n)
ACLK [CLKA] [CLK] CLOCK_IN
.model CLOCK_IN adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)

* ideal columns at the stimulus targets, 1 uA a volt
GCOLP 0 COLP CTRLP 0 1u
GCOLN 0 COLN CTRLN 0 1u

XCHAN VDD 0 COLP COLN VREF IBIAS CLK RST_N RANGE TLO4 TLO3 TLO2 TLO1 TLO0 THI4 THI3 THI2 THI1 THI0
+ DOUT VALID LOAD boas_channel
XSTIM CLK LOAD DOUT VALID RST_N RANGE TLO4 TLO3 TLO2 TLO1 TLO0 THI4 THI3 THI2 THI1 THI0
+ TRIM_SEARCH THRESHOLD_SEARCH SIGN_CASES RSEL PRE4 PRE3 PRE2 PRE1 PRE0 CTRLP CTRLN
+ RES_DONE RES_ERRORS RES_THRESHOLD RES_TRIM RES_DECISIONS RES_SIGN_CASES boas_stim
.model STIM_LOGIC d_cosim(simulation="$ROOT/build/cosim/stim_offset.so" delay=0.1n irreversible=2)

* first run: trim search in the high range
VTRIM_SEARCH TRIM_SEARCH 0 1.8
VTHRESHOLD_SEARCH THRESHOLD_SEARCH 0 0
VSIGN_CASES SIGN_CASES 0 0
VRSEL RSEL 0 1.8
VP4 PRE4 0 0
VP3 PRE3 0 0
VP2 PRE2 0 0
VP1 PRE1 0 0
VP0 PRE0 0 0

.control
set num_threads=1
set trim_ok = 0
set offset_ok = 0
save res_done res_errors res_threshold res_trim res_decisions ctrlp ctrln

* The fake core's offset is 150 nA toward COLP in the high range. With I_P 30 nA below I_N the search
* ends at the smallest d with 150 - 30 - 50 d <= 0, which is 3.
tran 2n 10u
rusage trantime
meas tran trim_done find v(res_done) at=10u
meas tran trim_code find v(res_trim) at=10u
meas tran trim_errors find v(res_errors) at=10u
meas tran trim_time when v(res_done)=0.5 rise=1
* I_P during the search is 6 codes below mid-scale, 2034 codes of 2.5 nA
meas tran mid_high find v(ctrlp) at=1u
let ok = abs(trim_done - 1) lt 0.01 and abs(trim_code - 3) lt 0.01 and abs(trim_errors) lt 0.01 and abs(mid_high - 5.085) lt 1e-3
set trim_ok = $&ok

* Low range, preset d = -3 adds 15 nA to COLP, offset 10.25 nA: 2 t 0.25 nA + 25.25 nA > 0 from t = -50.
alter vtrim_search dc=0
alter vthreshold_search dc=1.8
alter vrsel dc=0
alter vp1 dc=1.8
alter vp0 dc=1.8
tran 2n 13u
rusage trantime
meas tran offset_done find v(res_done) at=13u
meas tran threshold find v(res_threshold) at=13u
meas tran offset_errors find v(res_errors) at=13u
meas tran offset_time when v(res_done)=0.5 rise=1
meas tran decisions find v(res_decisions) at=13u
meas tran mid_low find v(ctrlp) at=1u
let ok = abs(offset_done - 1) lt 0.01 and abs(threshold + 50) lt 0.01 and abs(offset_errors) lt 0.01 and abs(mid_low - 0.51) lt 1e-4
set offset_ok = $&ok

echo "trim search $trim_ok, threshold search $offset_ok"
if $trim_ok gt 0.5 and $offset_ok gt 0.5
  echo "RESULT PASS"
else
  echo "RESULT FAIL"
end
.endc
.end
