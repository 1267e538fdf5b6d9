# The channel model

model/boas_channel.sv is a real-number model of the channel around the real sequencer, rtl/boas_seq.sv.
Its pins are the IP's, with the two column currents as reals in amperes. While RST is low, X moves by

    dV_X/dt = (I_N - I_P * (1 + gain_error) + LSB * code + trim_zero + offset) / c_int

and the catches hold it between catch_low and catch_high. Y stays at VRST, and X starts each window
xy_reset above it. At the rising edge of LATCH the latch decides CMP = (V_X - V_Y < latch_offset), and
CMP follows decision_ns later if LATCH is still high. The sequencer captures CMP into DOUT as in the
transistor channel, so every timing rule of the pins holds in the model exactly.

## Where the parameters come from

The bench `model` (model/threshold.py) simulates these blocks at the corner that signoff hands it, with
the same header and netlist as the channel benches, so the mirror, the integrator and the latch are
their extracted netlists.

| Parameter | Block run | How |
|---|---|---|
| gain_error_low, gain_error_high | model/blocks/front_end.sp: bias, both clamps with their pedestals, mirror; X held at 0.45 V | slope of the current into X when I_P rises by a tenth of full scale from mid-scale |
| offset_low, offset_high | the same run | current into X with both columns at mid-scale, less the gain error's share |
| lsb_low, lsb_high, trim_zero_low, trim_zero_high | model/blocks/trim_dac.sp: bias and DAC, columns held at 0.8 V | least-squares slope of I(COLN) - I(COLP) over codes -15 to +15 through the code-0 current |
| c_int | model/blocks/integration.sp: the whole core, RST released, LATCH low | change of X's slope between windows of +30 nA and -30 nA |
| v_reset, xy_reset | bench/blocks/integrator_reset_low.sp | vrst_idle_v and xy_reset_mv |
| catch_low, catch_high | bench/blocks/catch_levels.sp | catch_low_hold_v and catch_high_peak_v |
| latch_offset | bench/blocks/latch_offset.sp | offset_mv (nominal devices, so only the drawn latch's asymmetry) |
| decision_ns | bench/blocks/latch_decision.sp | decision_cm450_ns, at 1 mV and a 0.45 V common mode |

The capacitance that X integrates on is 1.44 pF at tt, against the 1.00 pF of the MIM capacitor, because
the latch input, the catch, the mirror and clamp drains and the wire all load X.

The bench then runs the transistor channel (model/channel_threshold.sp, the offset search of the
channel benches with the code preset to -8, 0 and +8, 27 C and 1.8 V) and the model
(model/tb_threshold.sv) through the same binary search on the same 0.5 nA grid. The figure
threshold_error_na is the model's threshold less the transistors' at the code where they differ most.

## What the model leaves out

The model has no memory from one conversion to the next: column charge still moving when integration
starts, the catches' recovery and the latch's kickback are absent, so it can't predict the history
effects that the sign and column benches measure. It has no noise. The decision time does not grow as
the input shrinks. Each of these would need its own block figure before the model could be trusted
with it.

## The 200-die record

`make model_dies` first runs the front end and the trim DAC on 20 mismatch samples at tt, each at
27 C and 1.8 V and at the four corners of 0 and 70 C and 1.62 and 1.98 V (bench model_blocks of
bench/records.toml, model/block_conditions.py). model/dies.py then builds 200 dies. Each die takes its
gain error, LSB and DAC zero at every condition from one block sample, in turn. Its offset at the trim
condition is drawn, with a fixed seed, from the untrimmed sigma of the whole transistor channel (24.0 nA
low, 256 nA high, pooled over three runs of `make untrimmed_record`), because the front end explains only
part of it (13.9 nA of 24 nA in the low range). From one condition to another the offset scales like
the block samples' own offsets, by a least-squares factor (0.85 to 1.12 in the low range).
model/tb_dies.sv then runs each die as a product would be: the power-up trim search in the low range
at 27 C and 1.8 V, the threshold search and 20 sign cases of 3% of full scale over the common-mode range
at each condition, then a range change and the same in the high range.

## Problems on the way

- The first model integrated on the drawn 1.00 pF. The integration deck measured 1.44 pF on X at tt,
  because the latch input, the catch, the drains and the wire add to it, so c_int is now that block
  run's figure. At the codes of the bench this moved the model's threshold by under 0.1 nA, since the
  latch offset and the reset step are small, but it sets how fast an overload reaches the catches.
- In the trim DAC deck a `foreach range low high` loop switched the range with `if $range eq high`,
  which ngspice never found true, so the high range printed the low range's currents and the same LSB.
  The loop now runs over 0 and 1 and compares numbers.
- The first planted-fault run of the model bench ended without a figure, because the bench stimulus was
  being rebuilt at the time and the channel's searches never finished. On the finished stimulus the
  fault gives 10.1 nA (clean-clone run of cc947cb).
