# Trim DAC: 5 nA and 50 nA LSB

The trim DAC (boas_trimdac) steers 15 binary PMOS units of W=1, L=8 to COLP, COLN or a dump at VSS.
Their gate REF comes from a diode of the same units on a reference sink of five VBN units in
series. The diode has 4 units in the high range and 40 in the low range, so with a 0.20 uA
reference a unit carries 50 nA or 5 nA. With the 4-bit magnitude that gives a span of ±75 nA and
±750 nA, which covers the untrimmed offset of the budget (21.5 nA and 214 nA, one sigma) to 3.5
sigma. The channel as measured later has 23.7 nA and 262 nA, which these spans cover to only 3.1
and 2.65 sigma (design note "Untrimmed offset and the trim span"). The first circuit had a 37 nA and 3.7 nA LSB from a 0.186 uA reference on 5 and 50 units,
and its span of ±56 nA and ±555 nA reached only 2.6 sigma.

## Sizing

A ratio of 10 between the ranges leaves three ways to reach 5 nA and 50 nA with whole units: a
0.20 uA reference on 4 and 40 units, 0.15 uA on 3 and 30, or 0.10 uA on 2 and 20. The smaller
references save power in the low range, where the DAC draws the reference plus 75 nA of units.
They are also slower after a RANGE change, because the reference current is what moves REF. We
ran all three through bench/blocks/trimdac_settle.sp and bench/blocks/trimdac_codes.sp on trial
netlists (`signoff sim`, trimdac_settle at tt and ff, trimdac_codes at tt, no mismatch). The trial sinks came out a few
percent light (LSB 4.89 nA and 4.73 nA), which does not change the comparison.

| Reference, diode units | Low-range DAC current at tt | Slower RANGE settling, tt / ff |
|---|---|---|
| 0.20 uA, 4 and 40 | 275.5 nA | 1.43 / 1.56 us |
| 0.15 uA, 3 and 30 | 220.2 nA | 1.73 / 1.79 us |
| 0.10 uA, 2 and 20 | 165.7 nA | 2.55 / 2.54 us |

The sequencer keeps VALID low for 2 us after a RANGE change, so we took 0.20 uA, which keeps
0.45 us of margin at ff. The stack of five W=2 units gave 0.186 uA, so the sink units are W=2.15.
That width is in the same model bin as the W=2 diode in boas_bias, and the ratio holds within 1%
over the corners. The park sink that holds the 36 low-range units in the high range is the same
stack at W=1.94, 0.9 times the reference.

Each diode unit is its own instance. The first circuit used m=5 and m=45 copies, which share one
mismatch draw, so its diodes matched like one unit each. Separate instances bring the LSB's spread
over 20 mismatch samples at tt from 4.5% to 3.6% (low) and from 4.5% to 3.5% (high), from
`signoff sim` of trimdac_codes at tt with 20 samples on the netlist of the previous commit and on
this one. What is left is mostly the IBIAS diode in boas_bias against the reference sink.

## Results

All figures come from `signoff sim signoff/blocks.toml BENCH --corner C -j 2`, with nominal devices
for the single figures and 20 fixed-seed mismatch samples for the spreads.

| Row (bench trimdac_codes) | Limit | tt | ss | ff |
|---|---|---|---|---|
| LSB, low range | 4.75 to 5.25 nA | 5.010 nA | 4.968 nA | 5.063 nA |
| LSB, high range | 47.5 to 52.5 nA | 49.79 nA | 49.45 nA | 50.24 nA |
| Smallest step, low | at least 0.5 LSB | 0.999 | 0.995 | 0.999 |
| Smallest step, high | at least 0.5 LSB | 0.998 | 0.996 | 0.999 |
| LSB spread (sigma/mean), low | at most 0.05 | 0.036 | 0.038 | 0.033 |
| LSB spread (sigma/mean), high | at most 0.05 | 0.035 | 0.037 | 0.032 |
| Smallest step over 20 samples, low | at least 0.5 LSB | 0.81 | 0.79 | 0.83 |
| Smallest step over 20 samples, high | at least 0.5 LSB | 0.85 | 0.84 | 0.87 |
| Supply current, low range | at most 300 nA | 275.5 nA | 274.0 nA | 277.8 nA |

The LSB is taken from codes +15 and -15, each on its own column with the column held at VREF, and
every code is read at the end of a 300 ns hold, the low-range reset. The limits keep the span within
5% of ±75 nA and ±750 nA and the half-LSB step of the search within the after-trim budget. A spread
of 5% would cost the span about 0.05 sigma of untrimmed offset.

The LSB is flat over temperature, as IBIAS is. At tt (`signoff sim signoff/blocks.toml trimdac_codes
--corner tt --samples 0 --at temp=0,70`) the low-range LSB is 5.012 nA at 0 C, 5.010 nA at 27 C and
5.025 nA at 70 C, and the high-range LSB 49.82, 49.79 and 49.91 nA. Supply moves it more, through
the units' output conductance: 4.971 nA at 1.62 V and 5.049 nA at 1.98 V (`--at vdd=1.62,1.98`),
which is 0.6 nA at full code in the low range, inside the budget's 2 nA supply line.

## Power

In the low range the DAC draws 275.5 nA at tt, against 241.7 nA for the first circuit's DAC in the
same bench (`signoff sim` of trimdac_codes at tt, samples 0, on the netlist of the previous commit),
so it adds 34 nA or 0.06 uW. `signoff sim signoff/boas.toml power_low --corner tt --samples 0 -j 2`
gave 19.65 uW against 20 uW, on a tree in which the clamp and bias were being changed at the same
time.
