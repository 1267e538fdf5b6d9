# Mirror: matching against gate settling

The subtracting mirror (boas_mirror) is a low-voltage cascode NMOS mirror. Two gate-selected pairs share
one pair of cascodes, and RANGE parks the idle pair's gates at VSS, so no switch carries signal current.
Each pair has to settle with a gate time constant under a fifth of RST at the lowest current of its range
(60 ns at 1.52 uA, 6 ns at 8.2 uA) and match well enough for the offset and sign budgets. In this kit the
two requirements pull against each other harder than the first estimate assumed, and this note records
where we ended up.

## Why the planned areas do not fit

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
settling: 14% in the low range and 5% in the high range, where the high pair's W/L also has to keep
D under 0.6 V at 18.6 uA, ss, 0 C (it reaches 0.599 V).

| Pair | Units per device | Area per device | Time constant ss / tt / ff | Gain error, 3 sigma |
|---|---|---|---|---|
| Low | 4 x 21/2 | 168 um2 | 44.7 / 47.2 / 51.7 ns | 2.3 to 2.8% |
| High | 4 x 33/0.5 | 66 um2 | 5.0 / 5.2 / 5.7 ns | 3.5 to 4.3% |

The 3-sigma figures are estimates from the kit's coefficient (3.356 mV um per device) and gm/I
measured in tests/blocks/mirror.sp at each corner. A 20-sample mismatch run at tt (tt_mm, seeds 1 to
20, 2 uA low and 13 uA high) gave standard deviations of 0.97% and 1.54%, so 2.9% and 4.6% at
3 sigma, a little above the estimate because the cascodes mismatch too.

## What this does to the budgets

At 3 sigma the mirror term of the untrimmed offset becomes about 56 nA in the low range (planned 40)
and 520 to 560 nA in the high range (planned 390). Added in quadrature with the pedestal and latch
terms, that is about 61 nA and 590 nA, against a DAC span of 56 nA and 555 nA with the LSB the DAC
actually has (3.7 nA and 37 nA). The gain-error line of the sign budget grows from 10 to 14 nA (low)
and from 147 to about 210 nA (high). The sign rows are held without mismatch, so this moves the
3-sigma margin and not the binding figures, but a 3-sigma die may run out of trim range. A larger DAC
LSB (the 20% allowance leaves room) or a larger high-range pedestal would buy the margin back.

## Cascode bias

A single cascode gate for both ranges did not work. With one W=1, L=4 diode the drains under the
cascodes sat at 0.13 to 0.15 V in the low range but fell to 0.07 V at 18.6 uA, ss, 0 C, where the
high pair left saturation and the gain error at V(X) = 0.3 V reached -0.47%. A range-switched pair
of L=8 diodes failed the same way once the cascode was narrowed to 20/0.5 (0.07 V, -0.84%). The
bias now has two L=12 diodes on 0.5 uA from VBP, both in the low range and one in the high range,
and the drains sit at 0.10 to 0.16 V over every corner and current.
That is lower than the 0.2 V of the plan because X can fall to 0.3 V and XMC2 needs about 0.14 V.
The gain error stays within 0.35% over V(X) from 0.3 to 0.65 V.
