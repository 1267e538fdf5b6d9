# BOAS

BOAS is a differential column sense amplifier on SKY130 for a current-mode vector-matrix multiplier.
It decides the sign of I_P - I_N, the difference of a positive and a negative column current, in a low
range (columns of 20 nA to 1 uA, 1 MS/s) and a high range (0.2 to 10 uA, 10 MS/s), chosen by a pin. A
signed 5-bit current trim makes the two branch currents equal at zero differential input. The code is
found once for each range at 27 C and 1.8 V and then held from 0 to 70 C and 1.62 to 1.98 V.

```
 VDD ──┬───────────────┬─────────────────────── trim DAC (TRIM4 steers to COLP or COLN)
   pedestal P      pedestal N                         │
       │               │                              │
 COLP ─┴─[clamp P]──► D ══ cascoded mirror (low / high pair) ══► pulls I_P + I_ped out of X
 COLN ─┴─[clamp N]──► X ◄── pushes I_N + I_ped ── C_INT 1 pF, catch on X (0.3 / 0.65 V)
                      X ══ S_EQ ══ Y ── C_HOLD 1 pF, matched drains, catch on Y
                      X, Y ── S_R ── VRST (9/16 of VREF, class-AB buffer, 40 pF)
                      X, Y ──► StrongARM (PMOS input) ── SR latch ──► CMP
 IBIAS ──► bias (OTA tails, pedestals, VRST, catch references, RANGE switching)
 CLK, RST_N, RANGE, TRIM_LO, TRIM_HI ──► boas_seq ──► RST, LATCH, RANGE, TRIM; CMP ──► DOUT, VALID, LOAD
```

Each column is held at VREF (0.8 V) by a regulated-cascode clamp. Clamp P's current goes through a
low-voltage cascode mirror that pulls it out of the integration node X, while clamp N pushes its
current straight into X, so X integrates I_N - I_P for 600 ns (low) or 60 ns (high). A 3% difference of
full scale moves X by about 12 mV, which is 18 mV on 1 pF less what the catches and the latch add to X
(about 0.4 pF). The latch compares X with the hold node Y, and the sequencer captures the decision into
DOUT. The mirror, the integrator and the latch are drawn in Magic, and every channel bench simulates
their extracted netlists. The clamps, the trim DAC, the catches and the bias are simulated as
schematics with estimated wire loads.

## Results

The figures below come from `make test` in a clean clone of commit f3f0000 on 2026-12-21 (the
whole CI, 27 min 4 s on 8 cores), except where a record names its own run. Every channel bench
simulates the extracted netlists of the three drawn blocks (mirror, integrator, latch) and the
schematics of the clamps, the trim DAC, the catches and the bias, with estimated wire loads between
blocks. signoff reports such a mix as "on the schematic". Offset rows are judged on six fixed-seed
mismatch samples at each of the four supply and temperature conditions at every corner. Devices added
to the bias in f3f0000 shifted every later mismatch draw, so these samples are not those of earlier
runs (design note "VRST ran away over a run of full-scale conversions"). The other
channel rows use nominal devices at the corner's own supply and temperature (tt 1.8 V 27 C, ss
1.62 V 0 C, ff 1.98 V 70 C), after a trim search at 27 C and 1.8 V for the same process corner.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| offset_low, residual after trim (mismatch) | 15 nA | -5.2 to +4.5 nA | -2.5 to +5.2 nA | -3.6 to +6.3 nA | met |
| offset_high, residual after trim (mismatch) | 150 nA | -45 to +60 nA | -40 to +45 nA | -30 to +35 nA | met |
| offset_low_stretch (stretch) | 8 nA | | | | met, worst +6.3 nA at ff, 70 C, 1.62 V |
| sign_low, wrong decisions | 0 | 0 of 40 sign cases (81 valid decisions) | 0 of 40 (81) | 0 of 40 (81) | met |
| sign_high, wrong decisions | 0 | 0 of 40 sign cases (81 valid decisions) | 0 of 40 (81) | 0 of 40 (81) | met |
| function, wrong decisions | 0 | 0 of 18 sign cases (64 valid decisions) | | | met |
| column_low, column voltage change | 15 mV | 5.7 mV | 5.6 mV | 6.5 mV | met |
| column_high, column voltage change | 15 mV | 23.9 mV | 24.3 mV | 28.2 mV | unmet, pending after three recorded attempts |
| loop_low, phase margin | 50 deg | 76.4 deg | 79.0 deg | 73.2 deg | met |
| loop_high, phase margin | 50 deg | 69.3 deg | 73.7 deg | 65.1 deg | met |
| power_low | 20 uW | 19.30 uW | | | met |
| power_high | 110 uW | 97.51 uW | | | met |
| noise_low, estimate from .noise (stretch) | 3 nA | 1.55 nA | | | met |
| model_threshold, model minus transistors at codes -8, 0, +8 | 3 nA | +0.68 nA | | | met |
| logic_bench, failed checks of the sequencer around the model | 0 | 0 | | | met |
| logic_reset, unknown outputs after reset (Icarus) | 0 | 0 | | | met |
| flow_setup_slow, flow_hold_slow (routed sequencer, 5% derate) | 0 ns | 0.612 ns, 0.605 ns | | | met |
| flow_setup_fast, flow_hold_fast | 0 ns | 3.476 ns, 0.149 ns | | | met |
| flow_violations, routed | 0 | 0 | | | met |
| sign_run_low, wrong decisions after runs of one sign (own row) | 0 | 0 of 12 sign cases (413 valid decisions) | 0 of 12 (413) | 0 of 12 (413) | met |
| sign_run_high, wrong decisions after runs of one sign (own row) | 0 | 0 of 12 sign cases (413 valid decisions) | 0 of 12 (413) | 0 of 12 (413) | met |
| power_up_low, wrong decisions after power-up from 0 V (own row) | 0 | 0 of 24 sign cases (24 valid decisions) | 0 of 24 (24) | 0 of 24 (24) | met |
| power_up_low_release, RST_N's rise after the supplies are up (own row) | 20 to 20.01 us | 20.005 us | 20.005 us | 20.005 us | met |
| power_up_low_pedestal, low pedestal line within 1 mV from (own row) | 15 us | 12.1 us | 11.9 us | 12.4 us | met |
| power_up_low_vrst, VRST within 1 mV from (own row) | 15 us | 2.5 us | 3.9 us | 5.3 us | met |

A sign case is one of the judged 3% differences. The sign benches also judge the full-scale
conversion before each case, and the errors count both, so the worst count would be 80 (function:
36). Valid decisions are all conversions with VALID high, judged or not. The run benches (rows of
signoff/boas.toml with the project's own limit) apply 200 full-scale conversions with I_N larger, six 3%
cases at the top, bottom and middle of the range with the run's own sign first, and the same with I_P
larger, and judge all 412. The worst VRST error 1 ns after a reset over those runs, against its value
after the mid-scale conversions before them, was 13.7, 13.5 and 14.2 mV in the low range and 14.1, 12.9
and 18.0 mV in the high range at tt, ss and ff (vrst_reset_mv).

The power-up rows come from `signoff sim` of power_up_low at each corner on commit da5c160. That bench
starts from 0 V: VDD, VCOL, VREF and IBIAS rise together in 20 ns with no initial condition, and RST_N
stays low for 20 us. It powers up once at 27 C and 1.8 V for the trim search, and once more at the
corner's supply and temperature with that code held for 24 3% cases at the top, bottom and middle of the
low range, the first of them applied from the second conversion after the release and all judged from
the first valid decision. The settling rows give the time after the supplies are up from which the line
stays within 1 mV of its level at the release.

X - Y at the strobe for equal inputs after a full-scale conversion of either sign, printed by the column
benches (xy_equal_mv): 0.35, 0.54 and 0.08 mV in the low range and 6.4, 4.9 and 9.0 mV in the high range
at tt, ss and ff. In the high range that is 110 to 210 nA referred to the input, most of it column
charge still moving when integration starts, the same cause as column_high.

Block benches (signoff/blocks.toml, the project's own limits, schematics) pass at tt, ss and ff, but
for one mismatch sample of the trim DAC (below), and their fault is caught. Among them, the
integrator_run rows hold VRST within 20 mV of its idle value after every reset of runs of 200
(high range) and 50 (low range) full-scale conversions of each sign: 13.9, 12.6 and 17.6 mV in the high
range and 12.4, 11.3 and 15.2 mV in the low range at tt, ss and ff. vrst_loop gives the VRST buffer's
phase margin with its 40 pF, idle and with 6 uA (high) or 0.6 uA (low) drawn either way: 64.3, 60.3 and
74.2 deg. The drawn blocks' configurations end as follows, each with zero DRC errors in both decks and
an LVS match:

| Configuration | Row on the extracted block | tt | ss | ff | Verdict |
|---|---|---|---|---|---|
| boas_mirror | gate time constant, high range, at most 6 ns | 5.21 ns | 4.98 ns | 5.66 ns | SIGNOFF PASS |
| boas_integrator | X - Y 1 ns after RST, at most 0.1 mV | 0.045 mV | 0.030 mV | 0.063 mV | SIGNOFF PASS |
| boas_latch | decision time at 1 mV, at most 5 ns | 2.55 ns | 4.47 ns | 1.88 ns | SIGNOFF PASS |

Everything unmet is listed in signoff/pending, which `make test` prints. column_high is unmet after
three recorded attempts. trimdac_step_mismatch_low of blocks.toml saw a smallest low-range DAC step of
0.498 LSB against 0.5 LSB on one of its 20 samples, a new draw of the unchanged DAC. Two more items are
not rows: in the low-range channel benches some conversions end 10 ns early in the cosimulation, which
is not yet traced, and the model_dies record fails on the present circuit (Records below). In that run
boas and blocks ended SIGNOFF OPEN and the three drawn blocks' configurations SIGNOFF PASS, and all four
planted faults were caught: a trim DAC bit of half weight by model_threshold (10.1 nA), the settling
mask's weights swapped by logic_bench (410 failures), bit 3 of the DAC steered to the wrong column by
trimdac_step_low of blocks.toml, and the mirror's low-range pass switch strapped to the high pair's gate
bus by the mirror's LVS. Of its 27 min 4 s, the spec checks of boas took 21 min 18 s and its faults 93
s. The six run benches each took about 7 minutes on one core. Two later clean clones of the same
benches, of 3f91b95 and 6aec296, gave the same figures line for line but took 35 min 13 s and 36 min 55
s, over the 30-minute aim. Their summed run time was 36% and 44% above the first clone's (12,483 and
13,181 s against 9,151 s for the 172 boas runs), with the run benches at 9 to 10 minutes each, so the
machine was slower then, but the aim is not met with that margin. Most of the spec time goes to the 144
offset runs, of which a low-range run took a median of 36 s and a high-range run 65 s in the clean-clone
run of dcd37c3, each on one core with all eight busy. The trim, threshold and sign transients stop as
soon as the stimulus reports its search done, and the low-range ones step at 10 ns (design note "A 5 ns
time step was too coarse for the high-range sign bench"). The model bench takes about a minute and the
flow about two on two cores. The channel benches but power_up_low start X, Y, VRST and both columns at
their operating levels (design note "Operating points the channel does not power up into").

At 100 MHz the routed sequencer draws 57.8 uW in the low range and 216.7 uW in the high range
(logic_flow, from a simulation of the routed netlist). The power rows count the transistor circuit
without it, as the specification says. The datasheet, doc/datasheet.md, carries the same figures.

## Records

Sweeps too long for CI are make targets on bench/records.toml, whose rows carry the project's own
limits. Their channel benches simulate every block as a schematic. Each ran on 2026-12-21 in the
clean clone of commit f3f0000, crossed_corners on the same circuits before that commit, and model_dies
ran on cc947cb on 2026-12-20, because it failed on f3f0000 (below). Each keeps its whole output in
build/records/.

| Target | What it runs | Result |
|---|---|---|
| untrimmed_record | offset with the code at zero, 20 mismatch samples at tt | low: mean +1.7 nA, sigma 22.9 nA, -46 to +25 nA; high: mean -2 nA, sigma 153 nA, -374 to +290 nA. Every sample lies inside the trim span of ±91 nA and ±995 nA, which covers 4.0 and 6.5 sigma. On the draws before f3f0000 the sigmas were 23.0 and 248 nA |
| sign_mismatch_record | sign_low and sign_high on 6 mismatch samples at tt | no wrong decision on any of the 6 samples in either range, 40 sign cases each (trim codes -4 to +8 low, -4 to +1 high) |
| first_valid_after_range | the function sequence at ss on 3 mismatch samples, trim searches in both ranges and range changes; its first judged decisions after the change back to the low range are the first valid ones | no wrong decision on the 3 samples, 18 sign cases each (low-range codes -4 to +8) |
| overload_record | the function sequence at tt, ss and ff, whose cases include twice full scale on one column and then a 3% case of the other sign, in each range | no wrong decision at tt, ss or ff |
| model_dies | the channel model on 200 dies (make model_dies, see "Channel model" below) | on f3f0000, 4 of the 20 block samples failed: ngspice's convergence notes, which share the DAC deck's log with its results, split the line of code 8 at 0 C and 1.98 V, so the model's reader refused the sample. On cc947cb: every die trimmed inside the span (codes -10 to +12 low, -12 to +13 high); residual offset at 0 and 70 C, 1.62 and 1.98 V within -9.0 to +11.5 nA (low, sigma up to 3.9 nA) and -105 to +115 nA (high, sigma up to 39 nA); no die over a limit; no wrong decision on 4000 sign cases of 3% of full scale in each range at each condition |
| threshold_codes | the low- and high-range threshold at codes -15, -10, -5, 0, 5, 10, 15 at tt | -90.7 to +91.9 nA (low) and -985 to +1005 nA (high), 6.09 nA and 66.3 nA a code on average |
| column_curve | static column voltage from the lowest to the highest current at tt, ss and ff | at most 0.60 mV (low) and 2.58 mV (high) of change |
| crossed_corners | the shortest bench of each block, both clamp loop benches, the VRST runs and the VRST loop at ss 0 C 1.62 V with low-resistance, low-capacitance passives; ff 70 C 1.62 V with high ones; tt against both | every row met. VRST stays within 17.6 mV of its idle value over the runs, and the VRST buffer keeps 61.7 deg. The low catch, which held X at 0.298 V against 0.30 V at ff, 70 C, 1.62 V with high passives before its threshold was raised, holds 0.308 V there. The catch's stretch row on its short dip (0.22 to 0.23 V against 0.3 V) misses there as at every corner |

## Channel model

model/boas_channel.sv is a real-number SystemVerilog model of the channel around the real sequencer,
with the IP's pins and the column currents as reals. While RST is low X integrates
I_N - I_P (1 + gain error) + LSB x code + DAC zero + offset on c_int, the catches bound it, and at the
rising edge of LATCH the latch compares X with Y and drives CMP after its decision time. The bench
`model` (model/threshold.py) takes every parameter from block runs at the corner that signoff hands it,
through its header and netlist, so the drawn blocks are their extracted netlists:

| Parameter | Block run |
|---|---|
| mirror gain error and front-end offset, each range | model/blocks/front_end.sp: bias, both clamps with pedestals, mirror, X held at 0.45 V |
| DAC LSB and code-0 current, each range | model/blocks/trim_dac.sp: every code, columns held at 0.8 V |
| capacitance on X | model/blocks/integration.sp: the whole core, windows of +30 and -30 nA |
| VRST and X - Y after RST | bench/blocks/integrator_reset_low.sp |
| catch levels | bench/blocks/catch_levels.sp |
| latch offset, decision time at 1 mV | bench/blocks/latch_offset.sp, bench/blocks/latch_decision.sp |

It then finds the decision threshold at codes -8, 0 and +8 in the model and in the transistor channel
(model/channel_threshold.sp) with the same search, and prints the worst difference as
threshold_error_na. In the clean-clone run of f3f0000 at tt:

| Code | Transistors | Model | Difference |
|---|---|---|---|
| -8 | -48.10 nA | -47.5 nA | +0.60 nA |
| 0 | +0.48 nA | +1.0 nA | +0.52 nA |
| +8 | +48.82 nA | +49.5 nA | +0.68 nA |

The block runs gave a gain error of -504 ppm (low) and -1332 ppm (high), a front-end offset of
+0.16 nA and +1.59 nA, an LSB of 6.070 nA and 66.33 nA, 1.436 pF on X, a latch offset of -0.12 mV and a
decision time of 2.33 ns. Both searches step I_P - I_N by 0.5 nA, so each threshold carries up to
0.5 nA of rounding. With the trim DAC's bit 3 cut to half its units (the planted fault), the model
follows the smaller fitted LSB but not the missing weight, and in the same run's fault check the
difference grew to 10.1 nA. The model has no memory between conversions and no noise, so it says nothing about
the history effects that the sign and column benches measure (design note "The channel model").

## Pins

| Pin | Direction | Range | Meaning |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | |
| COLP, COLN | current in | 20 nA to 1 uA (low), 0.2 to 10 uA (high) | column currents, each pin held at VREF; over the integration windows it moves by up to 6.6 mV in the low range and 28 mV in the high range |
| VREF | in | 0.80 V | column reference; the VRST divider takes about 0.4 uA from it |
| IBIAS | current in | 1 uA | reference current, temperature independent; the pin sits one NMOS V_GS above VSS |
| CLK | in | 100 MHz, 0 to VDD | |
| RST_N | in | 0 to VDD | asynchronous reset, low active |
| RANGE | in | 0 to VDD | 0 low range, 1 high range |
| TRIM_LO[4:0], TRIM_HI[4:0] | in | 0 to VDD | code of each range, bit 4 the sign (1 adds to COLN), bits 3..0 the magnitude in LSB (6.07 nA low, 66.3 nA high at tt) |
| DOUT | out | 0 to VDD | 1 when I_P > I_N |
| VALID | out | 0 to VDD | DOUT is a settled decision, once the power-up time of Timing has passed |
| LOAD | out | 0 to VDD | high exactly while the core is in reset; the array applies new column currents at its rising edge |

## Timing

A conversion is ten ticks: three of reset, six of integration and one of LATCH. A tick is one CLK
period in the high range and ten in the low range.

| Phase | Low range | High range |
|---|---|---|
| Conversion | 100 CLK, 1 us | 10 CLK, 100 ns |
| Reset, LOAD high | 30 CLK, 300 ns | 3 CLK, 30 ns |
| Integration | 60 CLK, 600 ns | 6 CLK, 60 ns |
| LATCH high | 10 CLK, 100 ns | 1 CLK, 10 ns |
| LATCH rise to CMP, 1 mV at the input (extracted latch) | at most 5.1 ns | at most 5.1 ns |

LOAD and RST come from one register, so integration starts at the CLK edge at which LOAD falls. In the
channel benches the core's switches open 0.12 ns after LOAD falls (tt). DOUT and VALID change together
at the CLK edge at which LOAD rises, so at that edge they hold the result of the conversion that has
just ended.

RANGE and the trim code are registered at the CLK edge at which LOAD rises. TRIM_LO and TRIM_HI have
no synchronizer, so they must be stable from one CLK period before that edge until one after it; the
simplest rule is to change them only while LOAD is low. RANGE passes a two-stage synchronizer, so a
change is taken at the first LOAD rise that comes at least two CLK periods after it.

The first conversion starts at the third CLK edge after RST_N is released. VALID stays low for the
conversion under way and the next one after a release, and after a registered RANGE change until
200 CLK (2 us) have passed, while the pedestals and the DAC settle. The core runs the low range during
reset, so a release with RANGE high counts as a range change and VALID rises 2 us later.

After VDD, VREF and IBIAS are within range, RST_N must stay low for at least 20 us, because the
pedestal and VRST references settle for that long and VALID does not cover it (power_up_low, Results).

## Using it

The project needs the machine's ngspice 45, Verilator, Icarus Verilog, Yosys, OpenROAD with the
OpenROAD-flow-scripts ($FLOW_HOME), Magic, Netgen, KLayout, Python 3 and `signoff`, the sign-off
command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is listed in signoff/pending. The datasheet's plots also need matplotlib
(`python3 -m pip install matplotlib`), which CI does not use.

```
make          # builds the cosimulated sequencer and runs the channel at typical, printing its decisions
make test     # what CI runs: builds, draws the layouts, the project's own tests, signoff run on every
              # configuration in signoff/, and the open items
make records  # the recorded sweeps below, each also a target of its own
make plots    # the datasheet's plots in doc/plots, from the records and the last make test
```

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block: boas_bias, boas_clamp, boas_mirror, boas_trimdac, boas_integrator, boas_catch, boas_latch, and boas_core that wires them |
| rtl/ | boas_seq, the sequencer |
| model/ | the channel's real-number model, its block decks and threshold bench, and the 200-die record |
| flow/ | the sequencer through the stock OpenROAD flow, the command of logic_flow |
| layout/ | one Magic Tcl script a drawn block (mirror, integrator, latch); `make layout` writes build/layout/ |
| bench/ | one ngspice deck a row of the specification; bench/blocks holds the block benches, bench/lib the array column, the channel with its cosimulated sequencer, the bench stimulus (one small part for each search and case list) and the shared measurement fragments, bench/logic the sequencer's benches around the model, and bench/records.toml the configuration of the recorded sweeps |
| signoff/ | the configurations (boas.toml with the locked limits, blocks.toml, one for each drawn block) and the open items |
| tests/ | logic testbenches, tests of the measurement fragments, the model's and the flow's parsers, planted faults, and their inputs in tests/cases |
| doc/ | the datasheet, the design review, the design notes, and the datasheet's plots with their script |
