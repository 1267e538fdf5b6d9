# Latch offset

The input pair (pfet_01v8_lvt, 42 um2 a side, 10.9 mV um per device) gives 2.4 mV sigma at the
input. Each side is drawn as two halves of 7/3 um, each an instance of its own with its own mismatch
draw, which keeps the same sigma. The regeneration pair adds to that. A 10 mV shift placed in series
with one pfet_01v8_lvt of the cross-coupled pair moved the trip point by about 3 mV, so roughly a
third of that pair's mismatch reaches the input. The input pair sits in strong inversion during the
decision (the tail switch takes the common source to VDD), which keeps its gain before regeneration
low.

## Monte Carlo

The block bench latch_offset finds the trip point of one latch at a 0.45 V common mode by bisection
on X - Y, one transient a step, from -25 to +25 mV down to 0.05 mV. Each mismatch sample is one run,
and it keeps its draw across the steps. The row `latch_offset` of signoff/blocks.toml judges the
sigma of 24 samples against 3.5 mV.

| Run | Samples | Sigma (mV) | Mean (mV) |
|---|---|---|---|
| Schematic, the row (`signoff sim signoff/blocks.toml latch_offset --corner tt -j 2`) | 24 | 2.68 | |
| Schematic (the same with `--samples 100`) | 100 | 2.14 | |
| Extracted latch (`signoff sim signoff/boas_latch.toml latch_offset --corner tt --samples 100 -j 2`) | 100 | 2.56 | -0.17 |

These are the figures of the present sizes, whose regeneration devices are smaller and whose px and
py resets are longer than the first drawing's (design note "Latch layout"). The resets clamp px and
py below VSS while the tail rises, so their threshold mismatch reaches the input, and at 0.84/0.15
they were the largest term after the input pair. The first drawing gave 2.88 mV (schematic) and
3.71 mV (extracted) on 100 samples.

| Contribution (sigma at the input) | mV |
|---|---|
| Input pair, 42 um2 a side | 2.4 |
| Schematic, 100 samples | 2.14 |

The input pair's own estimate is above the simulated total, so the pair's figure of 10.9 mV um is
on the pessimistic side, and the rest is small.

## What did not work

Regular pfet_01v8 in the regeneration pair (5.86 mV um and a higher threshold, so more gain before
regeneration) brought the referred share down to about 0.15, but the decision at ss with a 0.65 V
input took 7.8 ns, against 5 ns. A current-limited tail (2/0.5 um) kept the pair in moderate
inversion and lowered the referred share to 0.25, with 6 ns at ss. Meeting 3 mV with margin needs
either a larger regeneration pair, which slows ss, or a short preamplifier phase.
