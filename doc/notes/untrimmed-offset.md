# Untrimmed offset and the trim span

The trim DAC has to cover the offset of every die at 27 C and 1.8 V, in each range, with some margin.
We measure the offset of the whole channel with the code at zero on 20 mismatch samples at tt, with
the bench columns regulated on their own current and the figure taken from the measured I_P - I_N at
the trip point (`make untrimmed_record`, which runs
`signoff sim bench/records.toml untrimmed_low untrimmed_high --corner tt --samples 20`). On commit
a077e77, with every block schematic:

| Range | Mean | Sigma | Extremes of 20 | Mean plus 3.5 sigma | Trim span | Span in sigma |
|---|---|---|---|---|---|---|
| Low | +1.6 nA | 23.7 nA | -37.1 to +45.6 nA | 85 nA | +-75 nA (5.0 nA LSB) | 3.1 |
| High | +55 nA | 262 nA | -545 to +530 nA | 973 nA | +-750 nA (49.8 nA LSB) | 2.65 |

The nominal die gives +0.5 nA (low) and +10 nA (high) in the same benches, so both means lie within
one standard error of it. The spans fall short of 3.5 sigma in both ranges, and every one of the 20
samples still lands inside them. The low range's sigma is above the 20 nA that the trim budget
needs, because at 3.5 sigma the drift of the trimmed-away offset from 27 C to 0 or 70 C (about 12%
of it) adds 10 nA to the half LSB. This is open in signoff/pending.

## Contributors

The block benches give each term's spread on 20 samples at tt (signoff/blocks.toml, schematics).

| Term | Low | High | Bench |
|---|---|---|---|
| Mirror gain error times mid-scale plus pedestal (2.01 and 13.1 uA) | 0.91%, 18.3 nA | 1.58%, 207 nA | mirror_match |
| Latch offset, 3.1 mV through the integrator (0.43 mV/nA low, 0.043 mV/nA high) | 7.2 nA | 72 nA | latch_offset |
| Pedestal mismatch, from the pedestal sizes | about 6 nA | about 27 nA | |
| Root sum of squares | 20.6 nA | 221 nA | |

The channel's figures lie 15% (low) and 19% (high) above the sum, inside the 16% that a 20-sample
sigma is known to. The mirror's gain error on the pedestal is the largest term in both ranges. A
larger low pair does not fit its 60 ns time constant at the present current, so bringing the low
sigma to 20 nA needs a smaller pedestal with a smaller pair, or a larger LSB with the drift taken
from elsewhere in the budget. Neither was tried here.

## Earlier figures

A first measurement with ideal column currents gave 25 nA (low) and 158 nA (high), with a high-range
mean of -98 nA. In that run the high-range channel started in the low range, and the sequencer let
VALID rise 200 ns after the release while the pedestals and the DAC were still settling (design note
"VALID after a reset release in the high range"). A run of the new benches on an intermediate tree,
while the clamp, bias and catch changes were being made, gave 13.8 nA and 135 nA. We did not keep
that tree, so the figures above replace it, and the DAC's LSB of 5 nA and 50 nA was chosen from it.
