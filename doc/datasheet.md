# BOAS column sense amplifier

BOAS decides the sign of I_P - I_N, the difference of a positive and a negative column current of a
current-mode vector-matrix multiplier. It has two ranges, chosen by a pin: columns of 20 nA to 1 uA at
1 MS/s, and columns of 0.2 to 10 uA at 10 MS/s. A signed 5-bit trim DAC in each range makes the two
branch currents equal at zero differential input. The codes are found once at 27 C and 1.8 V and then
held from 0 to 70 C and from 1.62 to 1.98 V. It is built on SKY130 from hand-written transistor
circuits, with a synthesisable sequencer.

## How it works

Each column is held at VREF (0.8 V) by a regulated cascode around a five-transistor OTA, so the array's
cells see a fixed drain voltage whatever their current. A PMOS pedestal adds a fixed current to each
column inside the clamp (1.5 uA in the low range, 7.5 uA in the high range), so that the clamp and the
mirror stay fast at the smallest column currents. Clamp P's current flows through a cascoded NMOS mirror
that pulls it out of the integration node X, and clamp N pushes its own current straight into X. While
RST is low, X therefore integrates I_N - I_P, and the pedestals cancel to their mismatch.

X is a 1 pF MIM capacitor, 1.44 pF with everything that loads it, and a second capacitor Y with the same
switches and drains holds the reset level. A conversion is 3 ticks of reset, 6 of integration and one of
LATCH, so X integrates for 600 ns in the low range and 60 ns in the high range. A difference of 3% of full
scale then moves X by 12 mV. At the rising edge of LATCH a StrongARM latch compares X with Y, and the
sequencer captures its decision into DOUT. Two catches bound X and Y, so an overloaded column cannot
drive the latch out of its input range or leave charge for the next conversion.

The trim DAC steers binary-weighted PMOS units to COLP or COLN, or to VSS when a bit is off. The units
always conduct, so a code change moves no bias. One LSB is 6.07 nA in the low range and 66.3 nA in the
high range at tt, so the 15 codes of each sign cover 3.8 and 3.9 sigma of the untrimmed offset.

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

## Pins

| Pin | Direction | Range | Meaning |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | |
| COLP, COLN | current in | 20 nA to 1 uA (low), 0.2 to 10 uA (high) | column currents, each pin held at VREF |
| VREF | in | 0.80 V | column reference; the VRST divider takes about 0.4 uA from it |
| IBIAS | current in | 1 uA | reference current, temperature independent; the pin sits one NMOS V_GS above VSS |
| CLK | in | 100 MHz, 0 to VDD | |
| RST_N | in | 0 to VDD | asynchronous reset, low active |
| RANGE | in | 0 to VDD | 0 low range, 1 high range |
| TRIM_LO[4:0], TRIM_HI[4:0] | in | 0 to VDD | code of each range, bit 4 the sign (1 adds to COLN), bits 3..0 the magnitude in LSB |
| DOUT | out | 0 to VDD | 1 when I_P > I_N |
| VALID | out | 0 to VDD | DOUT is a settled decision, once the power-up time of Timing has passed |
| LOAD | out | 0 to VDD | high exactly while the core is in reset; the array applies new column currents at its rising edge |

## Timing

| Phase | Low range | High range |
|---|---|---|
| Conversion | 100 CLK, 1 us | 10 CLK, 100 ns |
| Reset, LOAD high | 30 CLK, 300 ns | 3 CLK, 30 ns |
| Integration | 60 CLK, 600 ns | 6 CLK, 60 ns |
| LATCH high | 10 CLK, 100 ns | 1 CLK, 10 ns |

```
tick        | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 0 | 1 |
LOAD, RST  _/‾‾‾‾‾‾‾‾‾‾‾\_______________________________/‾‾‾‾‾‾‾
LATCH      _________________________________________/‾‾‾\_______
X - Y       reset level  \___ integrates I_N - I_P ___ held
DOUT, VALID =X===========================================X=======
            ^ new currents, RANGE and code taken         ^ this conversion's result
```

A tick is one CLK in the high range and ten in the low range. DOUT and VALID change together at the CLK
edge at which LOAD rises, and then hold the result of the conversion that has just ended. RANGE and the
trim code are registered at the same edge. TRIM_LO and TRIM_HI have no synchronizer, so they must be
stable from one CLK before that edge until one after it; the simplest rule is to change them only while
LOAD is low. RANGE passes a two-stage synchronizer. The first conversion starts at the third CLK edge
after RST_N is released, and VALID stays low for that conversion and the next.

After VDD, VREF and IBIAS are within range, RST_N must stay low for at least 20 us, because the
pedestal and VRST references settle for that long and VALID does not cover it. The power-up rows of
the Electrical characteristics show it in the low range: with VDD, VREF and IBIAS rising from 0
together in 20 ns and no initial condition, the low pedestal line settles within 1 mV by 12.4 us and
VRST by 5.3 us at worst, and after the release at 20 us the trim search and 24 3% cases judged from the
first valid decision give no wrong decision. The high range was not run from 0 V.

## Electrical characteristics

Every row of the specification, held at tt (1.8 V, 27 C), ss (1.62 V, 0 C) and ff (1.98 V, 70 C). The
channel rows simulate the mirror, the integrator and the latch from their extracted layouts, and the
clamps, the trim DAC, the catches and the bias as schematics with estimated wire loads. Offset rows use
six fixed-seed mismatch samples at each of 0 and 70 C and 1.62 and 1.98 V at every corner, after a trim
search at 27 C and 1.8 V. The other rows use nominal devices. Every figure comes from the clean-clone
`make test` of commit f3f0000 on 2026-12-21, the README's table of results too, except the power-up
rows, which come from `signoff sim` of power_up_low at each corner on commit da5c160.

| Row | Limit | tt | ss | ff | Netlists | Status |
|---|---|---|---|---|---|---|
| offset_low, residual offset after trim, low range | ±15 nA | -5.2 to +4.5 nA | -2.5 to +5.2 nA | -3.6 to +6.3 nA | extracted core | met |
| offset_high, residual offset after trim, high range | ±150 nA | -45 to +60 nA | -40 to +45 nA | -30 to +35 nA | extracted core | met |
| offset_low_stretch (stretch) | ±8 nA | +6.3 nA worst | | | extracted core | met |
| sign_low, wrong decisions at 3% of full scale, 1 MS/s | 0 | 0 of 40 cases | 0 | 0 | extracted core | met |
| sign_high, wrong decisions at 3% of full scale, 10 MS/s | 0 | 0 of 40 cases | 0 | 0 | extracted core | met |
| function, both ranges with a range change | 0 | 0 of 18 cases | | | extracted core | met |
| sign_run_low, wrong decisions after runs of one sign, 1 MS/s (own row) | 0 | 0 of 12 cases | 0 | 0 | extracted core | met |
| sign_run_high, wrong decisions after runs of one sign, 10 MS/s (own row) | 0 | 0 of 12 cases | 0 | 0 | extracted core | met |
| power_up_low, wrong decisions after power-up from 0 V, 1 MS/s (own row) | 0 | 0 of 24 cases | 0 | 0 | extracted core | met |
| power_up_low_release, RST_N's rise after the supplies are up (own row) | 20 to 20.01 us | 20.005 us | 20.005 us | 20.005 us | extracted core | met |
| power_up_low_pedestal, low pedestal line within 1 mV from (own row) | 15 us | 12.1 us | 11.9 us | 12.4 us | extracted core | met |
| power_up_low_vrst, VRST within 1 mV from (own row) | 15 us | 2.5 us | 3.9 us | 5.3 us | extracted core | met |
| column_low, column voltage change over the windows | 15 mV | 5.7 mV | 5.6 mV | 6.5 mV | extracted core | met |
| column_high, column voltage change over the windows | 15 mV | 23.9 mV | 24.3 mV | 28.2 mV | extracted core | unmet after three recorded attempts |
| loop_low, clamp phase margin, 20 nA to 1 uA | 50 deg | 76.4 deg | 79.0 deg | 73.2 deg | schematic | met |
| loop_high, clamp phase margin, 0.2 to 10 uA | 50 deg | 69.3 deg | 73.7 deg | 65.1 deg | schematic | met |
| power_low, without the column currents | 20 uW | 19.30 uW | | | extracted core | met |
| power_high, without the column currents | 110 uW | 97.51 uW | | | extracted core | met |
| noise_low, input-referred, estimate from .noise (stretch) | 3 nA | 1.55 nA | | | extracted core | met |
| model_threshold, model minus transistors, low range | ±3 nA | +0.68 nA | | | model against extracted core | met |
| logic_bench, failed checks | 0 | 0 | | | RTL and model | met |
| logic_reset, unknown outputs after reset | 0 | 0 | | | RTL | met |
| flow_setup_slow, flow_hold_slow, 5% derate | 0 ns | 0.612 ns, 0.605 ns | | | routed sequencer, slow Liberty, maximum RC | met |
| flow_setup_fast, flow_hold_fast, 5% derate | 0 ns | 3.476 ns, 0.149 ns | | | routed sequencer, fast Liberty, minimum RC | met |
| flow_violations, routed | 0 | 0 | | | routed sequencer | met |

"Extracted core" means the mirror, the integrator and the latch from their extracted layouts and the
other blocks as schematics. A sign case is one judged 3% difference; the errors also count the
full-scale conversion before each case. The run rows, which are the project's own, apply 200 full-scale
conversions of one sign before six 3% cases at the top, bottom and middle of the range, and then the
same with the other sign, as a saturated region of the array would. Every reset returns charge to VRST,
and its class-AB buffer brings VRST back before the next reset: over those runs VRST stayed within
18.0 mV of its idle value after every reset. The column rows measure the column voltage over every
integration window of conversions at the range's lowest and highest currents, so they include the
settling after a step of current at reset. In the high range a 10 uA step still moves the column when
RST ends, which is why column_high misses (design note "Column voltage in the high range misses
15 mV"). The noise figure is an estimate, because ngspice has no periodic noise analysis. The flow rows
are tabulated under tt only because they come from one run of the flow, which times its own slow and
fast corners.

The sequencer is not part of the power rows, which count the transistor circuit as the specification
says. At 100 MHz the routed sequencer draws 57.8 uW in the low range and 216.7 uW in the
high range (logic_flow, from a simulation of the routed netlist at typical). Six flip-flops on CLK take
about half of the low-range figure whatever the range.

The drawn blocks each hold one row on their extracted layout, in a configuration of their own with zero
DRC errors in both decks and an LVS match:

| Block | Row on the extracted layout | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| boas_mirror | gate time constant, high range | 6 ns | 5.21 ns | 4.98 ns | 5.66 ns |
| boas_integrator | X - Y 1 ns after RST | 0.1 mV | 0.045 mV | 0.030 mV | 0.063 mV |
| boas_latch | decision time at 1 mV | 5 ns | 2.55 ns | 4.47 ns | 1.88 ns |

## Curves

The plots are written by `make plots` (doc/plots/make_plots.py) from the recorded results named under
each.

![Residual offset against temperature](plots/offset_vs_temperature.png)

Residual offset of every mismatch sample against temperature, with the code found at 27 C and 1.8 V, at
tt, ss and ff and both supplies (offset_low and offset_high of the clean-clone `make test` of commit f3f0000 on 2026-12-21). The dashed lines are the limits.

![Threshold against trim code](plots/threshold_vs_code.png)

Decision threshold (I_P - I_N at the trip point) against the preset trim code at tt, from
`make threshold_codes` on commit f3f0000 with every block as a schematic. The crosses are the real-number
model at codes -8, 0 and +8 from the model bench of the clean-clone `make test` of the same commit. The slopes are the LSBs, 6.1 nA and 66 nA.

![Clamp loop gain and phase](plots/clamp_loops.png)

Loop gain and phase of clamp P with the column load at the bottom and the top of each range, at tt
(loop_low and loop_high of the clean-clone `make test` of commit f3f0000 on 2026-12-21, schematics). The
phase margin is 180 deg plus the phase where the gain crosses 0 dB, and the rows hold the worst of both
clamps at three currents.

![Column voltage against current](plots/column_vs_current.png)

Static column voltage against the column's current at tt, ss and ff (`make column_curve` on
commit f3f0000, schematics). It moves by at most 0.6 mV in the low range and 2.6 mV in the high range. The
column rows measure more (table above), because they include what the column moves within an
integration window after a step of current at reset.

| Mirror | Integrator | Latch |
|---|---|---|
| ![mirror](plots/boas_mirror.png) | ![integrator](plots/boas_integrator.png) | ![latch](plots/boas_latch.png) |

The three drawn blocks as `make layout` writes them. The mirror's pairs are in common centroid with
dummies and a guard ring, the integrator's two capacitors sit side by side with the switches on the axis
between them, and the latch is mirror-symmetric with its input pair split ABBA.

## Model

model/boas_channel.sv models the channel in real numbers around the real sequencer, for array-level
simulation. Its parameters come from block runs at the corner, and at tt its decision threshold agrees
with the transistors within 0.68 nA at codes -8, 0 and +8 (limit 3 nA). The README lists which
block run gives which parameter. On 200 dies drawn from the untrimmed sigma (`make model_dies` on commit
cc947cb, a record that fails on the present circuit, see the README), every die
trimmed within the span, kept its residual offset within 11.5 nA in the low range and
115 nA in the high range at every corner of temperature and supply, and made no wrong
decision on 3% of full scale over the common-mode range. The model has no memory between conversions
and no noise, so it does not replace the transistor benches for history effects.

## Application

### Finding and holding the trim codes

The codes are found once, at power-up at 27 C and 1.8 V, by a binary search in each range that the
array controller runs through the pins. The search starts after the power-up time of Timing, because a
decision taken while the pedestal line settles can step the search the wrong way, and the code that it
keeps is held until the next power-up. The array programs both columns of the pair to mid-scale, with
I_N 1.5 nA above it and I_P 1.5 nA below (15 nA each in the high range), so that I_N exceeds I_P by half
an LSB. Starting at code 0, each valid decision halves the span of
codes from -15 to +15: DOUT = 1 (the channel still sees I_P larger) moves the code up, DOUT = 0 moves it
down, and after five valid decisions the lowest code that gives DOUT = 0 is kept. That code leaves the
threshold between -3.0 and +3.1 nA in the low range and between -30 and +36 nA in the high range at the
trim condition, about half an LSB either side of zero. A code is applied at the next conversion start, so each
step of the search takes two conversions if the controller waits for the result of its own code: 10 us
in the low range and 1 us in the high range, after the first valid conversion.

The controller then holds the two codes in its own registers and drives TRIM_LO and TRIM_HI with them.
The codes are not stored in BOAS, so they must be searched again after every power-up. They are not
searched again over temperature and supply: the residual offset stays within the limits from 0 to 70 C
and from 1.62 to 1.98 V with the code found at 27 C.

### What a RANGE change costs

A range change is taken at the first LOAD rise that comes at least two CLK periods after RANGE moves.
From that conversion on, VALID stays low until the pedestals and the DAC references have settled: at
least 200 CLK (2 us), and never before the second conversion after the change. In CLK periods from the
conversion start that takes the change, the first valid result comes out after

| Change | First valid DOUT | Conversions with VALID low |
|---|---|---|
| low to high | 212 CLK | 20 |
| high to low | 308 CLK | 2 |

so a change into the high range costs about 2.1 us and a change into the low range about 3.1 us. The
trim code of the new range is used from the first conversion of that range, so both codes can be held
and the range switched as often as the array needs.

### Sharing the bias in a bank

The specification plans a bank of sixteen channels that share one bias. In BOAS the bias block
(boas_bias) makes every gate line from the IBIAS pin: the OTA tail line, the two pedestal lines, the
DAC and mirror references, the catch references and the VRST buffer. A bank would keep one bias block
and run its lines to the sixteen channels, while every clamp, pedestal, mirror, DAC, integrator, catch
and latch stays in its channel, so each channel's mismatch and its trim codes remain its own. The lines
carry no signal current, only the gates of the channels' devices. The low pedestal line carries the most
(four W=6.25 L=17 units a clamp, two clamps a channel), but it never switches, so sixteen times its load
slows only the power-up, and the power-up time of Timing, from one channel, does not hold for a bank.
The high pedestal and tail lines switch with RANGE, so the settling after a RANGE change, and with it
the 2 us mask, must be simulated again with sixteen channels on them. VRST is different, because every
reset returns charge to it: up to 0.5 pC from one channel after a full-scale conversion, so sixteen
channels that reset together would move the 40 pF of decoupling by up to 200 mV. A shared VRST
therefore needs its decoupling and its buffer scaled with the number of channels, or each channel keeps
its own buffer. RANGE switches the bias, so a bank shares one
range. None of this is simulated yet: every figure in this datasheet is for one channel with its own
bias.
