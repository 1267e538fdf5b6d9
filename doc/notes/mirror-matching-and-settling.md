# Mirror: matching against gate settling

The subtracting mirror (boas_mirror) is a low-voltage cascode NMOS mirror. Two gate-selected pairs share
one pair of cascodes, and RANGE parks the idle pair's gates at VSS, so no switch carries signal current.
Each pair has to settle with a gate time constant under a fifth of RST at the lowest current of its range
(60 ns at 1.52 uA, 6 ns at 8.2 uA) and match well enough for the offset and sign budgets. In this kit the
two requirements pull against each other harder than the first estimate assumed, and this note records
where we ended up.

## Why the first estimated areas do not fit

The first estimate took about 300 um2 per device for 2% gain error at 3 sigma (low range) and about
70 um2 for 3% (high range). Gain error from threshold mismatch is gm/I times the pair's threshold
difference, so these figures imply gm/I of about 24 /V and 18 /V. D has to stay below 0.6 V at ss,
0 C, which keeps both pairs in weak or moderate inversion, where the kit gives 20 to 26 /V. The low
range matches the estimate, but 300 um2 of gate is too slow at 1.52 uA. In the high range gm/I is
higher than estimated, so 70 um2 gives about 4% and not 3%. At a fixed current the time constant
grows with area, so neither pair can buy matching with area.

The runs that showed it (full mirror with a 60/1 cascode, 5% current step at the bottom of the range,
50 fF on D):

| Pair, per device | Time constant ss / tt / ff | Limit |
|---|---|---|
| Low, 4 x 25/2 (200 um2) | 55 / 58 / 64 ns | 60 ns |
| High, 4 x 30/0.8 (96 um2) | 7.7 / 8.0 / 8.5 ns | 6 ns |

A 300 um2 low pair would be slower still. Short, wide units settle a little faster for the same area
than long ones, so both pairs use short units (L=2 and L=0.5).

## What we chose

We sized each pair for some margin on its time constant at ff, 70 C, which is the slow corner for
settling, and the high pair's W/L also keeps D under 0.6 V at the top of the high range at ss, 0 C.

| Pair | Units per device | Area per device |
|---|---|---|
| Low | 4 x 21/2 | 168 um2 |
| High | 4 x 33/0.5 | 66 um2 |

The block benches in signoff/blocks.toml measure the mirror with boas_bias, an ideal current into D
and X held by a source. The time constant is the slower of a 5% step up and back down at the lowest
current of each range, with 50 fF on D (`signoff sim signoff/blocks.toml mirror_tau --corner C -j 2`):

| Pair | Current | ss | tt | ff | Limit |
|---|---|---|---|---|---|
| Low | 1.52 uA | 44.3 ns | 47.0 ns | 51.5 ns | 60 ns |
| High | 8.2 uA | 5.02 ns | 5.22 ns | 5.63 ns | 6 ns |

The gain error's standard deviation over 20 fixed-seed mismatch samples, at mid-scale with the
pedestal (2.01 uA and 13.1 uA) and V(X) = 0.45 V (`signoff sim signoff/blocks.toml mirror_match
--corner C -j 2`), against the row's limit, which is the first trim span at 3.5 sigma with the mirror
as the only term (75 nA over 3.5 times 2.01 uA, 750 nA over 3.5 times 13.1 uA):

| Pair | ss | tt | ff | Limit |
|---|---|---|---|---|
| Low | 0.99% | 0.91% | 0.80% | 1.07% |
| High | 1.70% | 1.58% | 1.40% | 1.64% |

At tt the high-range term is 207 nA, the largest part of the channel's untrimmed sigma of 262 nA
(low range: 18.3 of 23.7 nA, design note "Untrimmed offset and the trim span"). With the other terms
added, the first spans of ±75 nA and ±750 nA covered the channel at only 3.1 sigma (low) and 2.65
sigma (high), so the DAC's LSB was raised until they reach 3.5 sigma (design note "Trim DAC: 6.1 nA
and 67 nA LSB"). A larger pair would match better but does not fit its time constant at the present
current.

## What this does to the budgets

At 3 sigma the mirror term of the untrimmed offset is about 55 nA in the low range and 620 nA in
the high range at tt. Added in quadrature with the pedestal and latch terms, that is about 60 nA
and 650 nA, against the DAC's span of ±91 nA and ±1000 nA. The gain-error line of the sign budget is
13 nA (low) and about 230 nA (high). The sign rows are held without mismatch, so this moves the
3-sigma margin and not the binding figures.

## Cascode bias

A single cascode gate for both ranges did not work. With one W=1, L=4 diode the drains under the
cascodes sat at 0.13 to 0.15 V in the low range but fell to 0.07 V at 18.6 uA, ss, 0 C, where the
high pair left saturation and the gain error at V(X) = 0.3 V reached -0.47%. A range-switched pair
of L=8 diodes failed the same way once the cascode was narrowed to 20/0.5 (0.07 V, -0.84%). The
bias now has two diodes on 0.5 uA from VBP, both in the low range and one in the high range.
That is lower than the 0.2 V first aimed at because X can fall to 0.3 V and XMC2 needs about 0.14 V.
With two L=12 diodes the high pair's output drain fell to 0.0987 V at 18.75 uA, ss, 0 C and V(X) =
0.3 V, just under the 0.10 V floor. The high-range diode is now L=13, which lifts the drains by
7 mV in the high range and by 2 to 3 mV in the low range, where the top at ff reaches 0.1597 V
against 0.16 V.

Over each range's currents (the pedestal with the lowest column current up to the pedestal, the
highest column current and the DAC's full scale: 1.52 to 2.575 uA and 8.2 to 18.75 uA) and V(X)
from 0.3 to 0.65 V (`signoff sim signoff/blocks.toml mirror_dc --corner C -j 2`):

| Figure | Limit | ss | tt | ff |
|---|---|---|---|---|
| Gain error, low | ±0.5% | -0.14% | -0.12% | -0.10% |
| Gain error, high | ±0.5% | -0.31% | -0.30% | -0.27% |
| D, low | 0.35 to 0.6 V | 0.521 to 0.542 V | 0.479 to 0.501 V | 0.420 to 0.445 V |
| D, high | 0.35 to 0.6 V | 0.565 to 0.599 V | 0.524 to 0.561 V | 0.469 to 0.510 V |
| Drains, low | 0.10 to 0.16 V | 0.117 to 0.138 V | 0.123 to 0.145 V | 0.135 to 0.160 V |
| Drains, high | 0.10 to 0.16 V | 0.106 to 0.141 V | 0.110 to 0.147 V | 0.119 to 0.159 V |

Both ends of the drain window are now within 0.3 mV to 6 mV of their limits at the extreme corners,
so there is no room left to move the cascode gate. D reaches 0.599 V at ss, 0 C and 18.75 uA.
