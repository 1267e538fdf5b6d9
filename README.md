# BOAS

BOAS is a differential column sense amplifier on SKY130 for a current-mode vector-matrix multiplier.
It decides the sign of I_P - I_N, the difference of a positive and a negative column current, in a low
range (columns of 20 nA to 1 uA, 1 MS/s) and a high range (0.2 to 10 uA, 10 MS/s), chosen by a pin. A
signed 5-bit current trim makes the two branch currents equal at zero differential input; the code is
found once for each range at 27 C and 1.8 V and then held from 0 to 70 C and 1.62 to 1.98 V.

```
 VDD ──┬───────────────┬─────────────────────── trim DAC (TRIM4 steers to COLP or COLN)
   pedestal P      pedestal N                         │
       │               │                              │
 COLP ─┴─[clamp P]──► D ══ cascoded mirror (low / high pair) ══► pulls I_P + I_ped out of X
 COLN ─┴─[clamp N]──► X ◄── pushes I_N + I_ped ── C_INT 1 pF, catches 0.3 / 0.65 V
                      X ══ S_EQ ══ Y ── C_HOLD 1 pF, matched catches
                      X, Y ── S_R ── VRST (buffer, MIM decoupled)
                      X, Y ──► StrongARM (PMOS input) ── SR latch ──► CMP
 IBIAS ──► bias (OTA tails, pedestals, VRST, RANGE switching)
 CLK, RST_N, RANGE, TRIM_LO, TRIM_HI ──► boas_seq ──► RST, LATCH, RANGE, TRIM; CMP ──► DOUT, VALID, LOAD
```

Each column is held at VREF (0.8 V) by a regulated-cascode clamp. Clamp P's current goes through a
low-voltage cascode mirror that pulls it out of the integration node X, while clamp N pushes its
current straight into X, so X integrates I_N - I_P for 600 ns (low) or 60 ns (high). A 3% difference of
full scale moves X by about 12 mV: the plan's 18 mV on 1 pF, less what the catches and the latch add
to X (about 0.4 pF). The latch compares X with the hold node Y, and the sequencer captures the
decision into DOUT.

## Results

Every figure below comes from the schematic transistors (no layout exists yet), from the runs named
below, on this commit's circuit. The specification's limits are in signoff/boas.limits.toml;
unmet and unbuilt items are listed in signoff/pending.

Figures at tt come from `signoff sim signoff/boas.toml BENCH --corner tt --samples 0` runs of
2026-12-19 (nominal devices, no mismatch); ss and ff from the same command with `--corner ss` or
`--corner ff`; "mismatch" from `signoff sim signoff/boas.toml BENCH --corner tt`, six fixed-seed
samples at each of the four supply and temperature conditions of the row. `make test` runs them all
again at every corner and prints the table of the whole sign-off.

| Row | Limit | tt | ss | ff | Mismatch | Status |
|---|---|---|---|---|---|---|
| function, wrong decisions | 0 | 0 of 64 | | | | met |
| sign_low, wrong decisions at 3% | 0 | 0 of 83 | 0 of 83 | 0 of 83 | | met |
| sign_high, wrong decisions at 3% | 0 | 0 of 83 | 0 of 83 | 0 of 83 | | met |
| offset_low, residual after trim | 15 nA | 1 nA | 4.5 nA | 1.5 nA | -64 to 9 nA, 12 of 24 outside | open |
| offset_high, residual after trim | 150 nA | 0 nA | 15 nA | 0 nA | -640 to 320 nA, 14 of 24 outside | open |
| column_low, column voltage change | 15 mV | 5.4 mV | 5.4 mV | 6.7 mV | | met |
| column_high, column voltage change | 15 mV | 33.5 mV | 63.5 mV | 36.5 mV | | open |
| loop_low, phase margin | 50 deg | 67.6 deg | 71.5 deg | 63.1 deg | | met |
| loop_high, phase margin | 50 deg | 60.6 deg | 74.2 deg | 53.2 deg | | met |
| power_low | 20 uW | 19.6 uW | | | | met |
| power_high | 110 uW | 88.0 uW | | | | met |
| noise_low, estimate from .noise (stretch) | 3 nA | 1.55 nA | | | | met |
| model_threshold | 3 nA | | | | | not built |
| logic_bench, logic_reset, flow rows | | | | | | not built |

The ss and ff figures of the offset rows are without mismatch, at the corner's own supply and
temperature after a trim at 27 C and 1.8 V. The low-range channel benches step at 5 ns at most and
the high-range ones at 2 ns (design note "A 5 ns time step was too coarse for the high-range sign
bench"). The whole sign-off (`make test` in a fresh clone of this circuit, started 2026-12-20 00:27 UTC, 34
minutes on 8 cores) ended SIGNOFF OPEN. Over its three corners it gave offset_low from -64 to 9 nA
(36 of 72 runs outside the limit), offset_high from -640 to 320 nA (38 of 72 outside) and column_high
from 33.5 to 63.5 mV, and met every other transistor row above.

The offset rows fail with mismatch because the untrimmed offset of half the samples is beyond the
trim span; the high-range column voltage does not settle within RST. Both are open in
signoff/pending with their reasons.

## Pins

| Pin | Direction | Meaning |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| COLP, COLN | current in | column currents, held at VREF |
| VREF | in | column reference, 0.80 V |
| IBIAS | current in | 1 uA reference, temperature independent |
| CLK | in | 100 MHz |
| RST_N | in | asynchronous reset, low active |
| RANGE | in | 0 low range, 1 high range |
| TRIM_LO[4:0], TRIM_HI[4:0] | in | code of each range, bit 4 the sign (1 adds to COLN), bits 3..0 the magnitude |
| DOUT | out | 1 when I_P > I_N |
| VALID | out | DOUT is a settled decision |
| LOAD | out | high during the reset phase; the array applies new column currents at its rising edge |

DOUT and VALID change together at the CLK edge at which LOAD rises, so at that edge they hold the
result of the conversion that has just ended. The first conversion starts at the third CLK edge after
RST_N is released. VALID stays low for the conversion under way and the next one after RST_N is
released, and after a registered RANGE change also until 200 CLK (2 us) have passed, while the pedestal
and DAC references settle. RANGE and the trim code are registered only at the start of a conversion.

## Using it

The project needs the machine's ngspice 45, Verilator, Icarus Verilog, Python 3 and `signoff`, the
sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN
means that every failing item is listed in signoff/pending.

```
make        # builds the cosimulated sequencer and runs the channel at typical, printing its decisions
make test   # what CI runs: builds, the project's own tests, signoff run on signoff/boas.toml, the open items
```

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block: boas_bias, boas_clamp, boas_mirror, boas_trimdac, boas_integrator, boas_latch, and boas_core that wires them |
| rtl/ | boas_seq, the sequencer |
| bench/ | one ngspice deck a row of the specification; bench/lib holds the array column, the channel with its cosimulated sequencer, the bench stimulus and the shared measurement fragments |
| signoff/ | the configuration, the locked limits and the open items |
| tests/ | logic testbenches, block decks, tests of the measurement fragments, and their inputs in tests/cases |
| doc/ | the design review and the design notes |
