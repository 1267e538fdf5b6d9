# Untrimmed offset and the trim span

The trim DAC has to cover the offset of every die at 27 C and 1.8 V, in each range, with some margin.
We measure the offset of the whole channel with the code at zero on 20 mismatch samples at tt, with
the bench columns regulated on their own current and the figure taken from the measured I_P - I_N at
the trip point (`make untrimmed_record`, which runs
`signoff sim bench/records.toml untrimmed_low untrimmed_high --corner tt --samples 20`), with every
block schematic. Every change of a netlist draws the mismatch of every sample afresh, so each run
below is an independent 20-sample estimate of the same sigma, good to about 16%.

| Run | Range | Mean | Sigma | Extremes of 20 | Mean plus 3.5 sigma |
|---|---|---|---|---|---|
| a077e77 | Low | +1.6 nA | 23.7 nA | -37.1 to +45.6 nA | 85 nA |
| a077e77 | High | +55 nA | 262 nA | -545 to +530 nA | 973 nA |
| DAC at 34 units, new catch and latch | Low | -0.3 nA | 25.3 nA | -37.6 to +49.2 nA | 89 nA |
| DAC at 34 units, new catch and latch | High | +35 nA | 258 nA | -570 to +460 nA | 938 nA |
| This circuit | Low | -0.9 nA | 23.0 nA | -28.1 to +42.5 nA | 81 nA |
| This circuit | High | +29 nA | 248 nA | -470 to +510 nA | 897 nA |

Pooled over the three runs the sigma is 24.0 nA (low) and 256 nA (high). The nominal die gives
+0.5 nA (low) and +10 nA (high) in the same benches, so the means lie within one standard error of
it. The trim DAC's spans were first ±75 nA and ±750 nA, which reach only 3.1 and 2.65 sigma of the
first run, so the LSB was raised. The spans are now ±91 nA and ±995 nA at tt (6.07 nA and 66.3 nA
LSB), which reach 3.9 sigma of this circuit's run in both ranges, 3.8 and 3.9 sigma of the pooled
figures, and 3.6 and 3.7 sigma of the worst run (design note "Trim DAC: 6.1 nA and 67 nA LSB").
The records bench holds every sample inside the span and each sigma to a 3.5th of it.

## Contributors

The block benches give each term's spread on 20 samples at tt (signoff/blocks.toml, schematics).

| Term | Low | High | Bench |
|---|---|---|---|
| Mirror gain error times mid-scale plus pedestal (2.01 and 13.1 uA) | 0.91%, 18.3 nA | 1.58%, 207 nA | mirror_match |
| Latch offset, 2.14 mV on 100 samples through the integrator (0.43 mV/nA low, 0.043 mV/nA high) | 5.0 nA | 50 nA | latch_offset |
| Pedestal mismatch, from the pedestal sizes | about 6 nA | about 27 nA | |
| Root sum of squares | 19.9 nA | 215 nA | |

The pooled figures of the channel lie 21% (low) and 19% (high) above the sum, more than the 9% that
a 60-sample sigma is known to, so a term is missing from the table. The clamp OTAs' offsets through
the cells' drain sensitivity and the charge of the integrator's switches are candidates that no
block bench measures yet. The mirror's gain error on the pedestal is the largest term in both
ranges.

## Why the low range stays near 20 nA

The trim budget asks for a low-range sigma of 20 nA or less, so that the drift of the trimmed-away
offset fits beside half an LSB. We looked at each term and found no size that gets there without
giving up something the channel needs.

The mirror's low pair runs in weak inversion, where its gain error is the threshold mismatch over
n kT/q, and the threshold mismatch falls as one over the square root of the gate area. The gate
area is set by the time constant of the mirror's gate node at the bottom of the range, 52 ns at ff
and 70 C against the 60 ns that a 300 ns reset allows (design note "Mirror: matching against gate
settling"). That time constant grows with the area and falls with the current, so at a fixed time
constant the area scales with the bottom current, 20 nA plus the pedestal. The mirror's term,
sigma of gain error times mid-scale plus pedestal, therefore goes as

    (0.51 uA + I_ped) / sqrt(0.02 uA + I_ped)

which, scaled to the 18.3 nA that mirror_match gives today, is:

| Pedestal | Mirror term | With latch and pedestal terms | Times 1.2, as measured |
|---|---|---|---|
| 1.5 uA (today) | 18.3 nA | 19.9 nA | 23.9 nA |
| 1.0 uA | 16.8 nA | 18.2 nA | 21.8 nA |
| 0.5 uA | 15.9 nA | 17.0 nA | 20.4 nA |
| 0.3 uA | 16.2 nA | 17.2 nA | 20.6 nA |

The best pedestal, about 0.5 uA, saves 13% of the mirror term and would still leave about 20 nA,
while the clamps and the mirror would run on a third of today's current at the bottom of the range,
which is what the pedestal is there to prevent. Working the pair at a lower gm/I at the same time
constant helps only a little, and the high range's pair already sets the mirror input D at its
0.6 V limit at ss and 0 C, which leaves the low pair's W/L of 42 little room (about 35 at least).
The latch's 5.0 nA would need four times the input pair's area to halve, which loads X and Y by the
same amount, lowers the integrator's gain in proportion, and slows a latch whose drawn layout is at
its decision-time limit.

We therefore kept the sizes and set the LSB for what was measured. The after-trim budget of a die
at 3.5 sigma in the low range is then:

| Term | nA |
|---|---|
| Half an LSB (the search ends within 3.06 nA) | 3.1 |
| Bench servo, a tenth of 5 nA | 0.5 |
| Drift of the mirror's share (71 nA of the 84 nA of a 3.5-sigma die) from 27 C to 70 C, 12.5% | 8.9 |
| Supply from 1.62 to 1.98 V | 2 |
| Total, against 15 nA | 14.5 |

The mirror's share of a 3.5-sigma offset is taken as its share of the variance in the table above,
85%. If the rest drifted as much as the mirror's part, the drift line would be 10.5 nA and the total
16.1 nA, so a die beyond about 3.1 sigma could then miss 15 nA at 70 C. The offset rows judge 6 samples at every
corner and condition, and their worst is in the README.

## Earlier figures

A first measurement with ideal column currents gave 25 nA (low) and 158 nA (high), with a high-range
mean of -98 nA. In that run the high-range channel started in the low range, and the sequencer let
VALID rise 200 ns after the release while the pedestals and the DAC were still settling (design note
"VALID after a reset release in the high range"). A run of the new benches on an intermediate tree,
while the clamp, bias and catch changes were being made, gave 13.8 nA and 135 nA. We did not keep
that tree, so the figures above replace it, and the DAC's LSB of 5 nA and 50 nA was chosen from it.
