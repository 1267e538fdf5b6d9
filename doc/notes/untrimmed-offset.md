# Untrimmed offset and the trim span

The trim DAC has to cover the offset of every die at 27 C and 1.8 V, in each range, with some margin.
We measured the offset of the whole channel with the code at zero on 20 mismatch samples at tt, with
the bench columns regulated on their own current and the figure taken from the measured I_P - I_N at
the trip point (`make untrimmed_record`, which runs
`signoff sim bench/records.toml untrimmed_low untrimmed_high --corner tt --samples 20`).

| Range | Mean | Sigma | Extremes of 20 | Mean plus 3.5 sigma | Trim span |
|---|---|---|---|---|---|
| Low | -2.9 nA | 13.8 nA | -26.0 to +24.5 nA | 51 nA | +-75 nA (5.0 nA LSB) |
| High | +44 nA | 135 nA | -111 to +330 nA | 517 nA | +-750 nA (49.8 nA LSB) |

The LSB was set from these figures. A 5 nA LSB covers the low range at 5.2 sigma and a 50 nA LSB the
high range at 5.2 sigma about the mean. A smaller LSB would fit too (3.4 nA and 35 nA just reach 3.5
sigma), but a 20-sample sigma carries about 16% of uncertainty, and at ss the mirror's spread is about
8% larger than at tt, so we kept the margin. The trim search runs with I_P half an LSB below I_N, so
it ends within half an LSB of the offset, 2.5 nA and 25 nA.

## Contributors

The block benches give each term's spread on 20 samples at tt (signoff/blocks.toml).

| Term | Low | High | Bench |
|---|---|---|---|
| Mirror gain error times mid-scale plus pedestal (2.01 and 13.1 uA) | 0.91%, 18 nA | 1.58%, 207 nA | mirror_match |

Both channel figures come out below the mirror's own term, by a factor of 1.3 (low) and 1.5 (high).
Each figure is a 20-sample estimate whose sigma is known to about 16%, and the two runs draw their
samples in different netlists, so they do not see the same dice. We have not separated the terms on
the channel itself, because signoff's mismatch switch acts on every device at once.

The nominal die gives +0.5 nA (low) and +10 nA (high) in the same benches
(`signoff sim bench/records.toml untrimmed_low untrimmed_high --corner tt --samples 0`), so both means
lie within about one standard error of it (3 nA and 30 nA).

## An earlier figure

A first measurement with ideal column currents gave 25 nA (low) and 158 nA (high), with a high-range
mean of -98 nA, four standard errors from the nominal die. The high-range channel started in the low
range, and the sequencer let VALID rise 200 ns after the release while the pedestals and the DAC were
still settling (design note "VALID after a reset release in the high range"). In our first run of
the new benches, before that fix, 7 of 20 searches ended at exactly zero. We did not find the cause
of the larger low-range figure, and the earlier run is not in this project.
